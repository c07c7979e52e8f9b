* tl_fill_1: one-site filler; rails and wells only.
.SUBCKT tl_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
