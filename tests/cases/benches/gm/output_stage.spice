* Output-stage stand-in: OUT follows GP

.subckt output_stage VDD VSS GP GN NDN PDN OUT
bout OUT VSS v=v(GP,VSS)
.ends output_stage
