* two fingers of one device, a dummy, and a device of its own, as an extraction writes them
.subckt blk A B C VDD VSS
X0 A B VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u
X1 VSS B A VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u
X2 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u
X3 C A VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u
+ l=1u
.ends blk
