* tl_tap: NWell tie to VDD and substrate tie to VSS; no devices.
.SUBCKT tl_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
