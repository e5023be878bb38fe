* two units of a three-device stack, a dummy, a resistor and a capacitor
.subckt unit d g s b
M1 n1 g s b nfet_model w=1 l=10
X2 n2 g n1 b sky130_fd_pr__nfet_g5v0d10v5 w=1
+ l=10
X3 d g n2 b sg13_hv_nmos w=1u l=9u
.ends unit
.subckt top IN OUT VSS
X1 IN IN VSS VSS unit
X2 OUT IN VSS VSS unit
* dummy
X3 VSS VSS VSS VSS sky130_fd_pr__pfet_01v8 w=1 l=1
X4 IN OUT sky130_fd_pr__res_xhigh_po_0p35 l=10
C1 IN VSS 1f
.ends top
.subckt other a b
M1 a a b b nfet_model w=1 l=1
.ends other
