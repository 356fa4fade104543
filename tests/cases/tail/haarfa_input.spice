* Known tail: 9 units of the 40/1 VBP diode
XTAIL TAIL VBP VDD VDD sg13_lv_pmos w=360u l=1u ng=36
