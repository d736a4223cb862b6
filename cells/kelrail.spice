* kelrail rail-to-rail-input buffer

.include bias.spice
.include input_core.spice
.include summing.spice
.include output_stage.spice
.include gain_select.spice

.subckt kelrail INP SENSE OUT IBIAS VDD VSS GAIN2 REF
xbias IBIAS VDD VSS VBP VCP VCN VBN VREF VABP VABN bias
xcore INP INN VDD VSS VBP VBN VREF NDP NDN PDP PDN input_core
xsum VDD VSS NDP NDN PDP PDN VBP VCP VCN VABP VABN GP GN summing
xout VDD VSS GP GN NDN PDN OUT output_stage
xsel SENSE REF GAIN2 INN VDD VSS gain_select
.ends kelrail
