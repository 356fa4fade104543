* three fingers of one PMOS, the middle one turned over, one NMOS of its own, a resistor and a wire capacitor
.subckt cell VDD VSS A B G
X0 A G S VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X1 S G A VDD sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=10u l=1u pre_layout=0
X2 A G S VDD sg13_lv_pmos ad=9p pd=10u as=11p ps=12u w=10u l=1u pre_layout=0
X3 B G VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.5u pre_layout=0
X4 A B VSS rppd l=10u w=1u b=0
Cw0 A VSS 1.5e-15
.ends cell
