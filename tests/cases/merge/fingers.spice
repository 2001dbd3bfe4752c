* three fingers of one device, the middle one drawn with drain and source swapped
.subckt amp VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.29 ps=2.29 w=2 l=0.5
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.1 ps=1.1 w=2 l=0.5
X3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
C0 OUT VSS 1.5e-15
.ends
