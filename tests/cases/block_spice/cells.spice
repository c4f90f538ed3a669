* cells of small.v
.subckt cell_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends cell_inv

.subckt cell_and Y A B VDD VSS
XN1 m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends cell_and
