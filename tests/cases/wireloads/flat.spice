.subckt bosvc VDD VSS X1 D R
C1 X1 VSS 30f
C2 X1 VDD 2f
C3 D VDD 50f
C4 R X1 0.5f
C5 X1 X1 9f
X1 X1 R VSS rppd w=2u l=10u
.ends
