* Bias stand-in for the gm sweep: every line on a resistor to VSS

.subckt bias IBIAS VDD VSS VBP VCP VCN VBN VREF VABP VABN
rbias IBIAS VSS 20k
rvbp VBP VSS 1meg
rvcp VCP VSS 1meg
rvcn VCN VSS 1meg
rvbn VBN VSS 1meg
rvref VREF VSS 1meg
rvabp VABP VSS 1meg
rvabn VABN VSS 1meg
.ends bias
