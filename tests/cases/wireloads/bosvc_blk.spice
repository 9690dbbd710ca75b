* a block's extraction
.subckt bosvc_blk IN OUT VDD
Cw1 OUT untied_substrate 10f
Cw2 IN VDD 4.5e-14
Cw3 OUT n1 2f
.ends
