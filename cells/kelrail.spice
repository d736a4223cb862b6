* kelrail rail-to-rail-input buffer

.include bias.spice
.include input_core.spice
.include summing.spice
.include output_stage.spice

.subckt kelrail INP INN OUT IBIAS VDD VSS
xbias IBIAS VDD VSS VBP VCP VCN VBN VREF VABP VABN bias
xcore INP INN VDD VSS VBP VBN VREF NDP NDN PDP PDN input_core
xsum VDD VSS NDP NDN PDP PDN VBP VCP VCN VABP VABN GP GN summing
xout VDD VSS GP GN NDN PDN OUT output_stage
.ends kelrail
