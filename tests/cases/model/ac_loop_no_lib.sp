* loop deck that includes the cells but names no kit library
.include ../cells/kelrail.spice
.param vdd=1.8 cmside=0 cmgap=0.1
.end
