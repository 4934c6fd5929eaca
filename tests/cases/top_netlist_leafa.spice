.subckt leafa A B VSS W
.ends leafa
