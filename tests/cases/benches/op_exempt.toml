# Exemption table for the operating-point samples in this folder

[triode]
"xdut.xmpsw1" = "switch"

[clamp]
devices = ["xdut.xmntail1"]
shunt = "xdut.xmnload1"
idle_below_ua = 1

[rail]
low = ["xdut.xmptail2"]
high = ["xdut.xmptail1"]

[currents]
ptail = "xmptail[0-9]+"
prep = "xmprep[0-9]+"
psw = "xmpsw[0-9]+"
ntail = "xmntail[0-9]+"
