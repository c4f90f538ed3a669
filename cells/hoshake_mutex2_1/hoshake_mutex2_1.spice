* ---------------------------------------------------------------------------
* hoshake_mutex2_1.spice    Mutex with Seitz metastability filter
* ---------------------------------------------------------------------------
.subckt hoshake_mutex2_1 R1 R2 G1 G2 VDD VSS

* Latch, n1 = !(R1.n2) and n2 = !(R2.n1). The request is the stack device
* next to the output: at ss 0.5 V -40 C a 1-gate-delay skew resolves in 11
* gate delays this way, against 25 with the cross-coupled device on top.
XMN1  n1  R1  s1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2  s1  n2  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1  n1  R1  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2  n1  n2  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3  n2  R2  s2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4  s2  n1  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3  n2  R2  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4  n2  n1  VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* Filter, each grant PMOS sourced from the opposite latch node
XMN5  G1  n1  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP5  G1  n1  n2  VDD sg13_lv_pmos w=1.12u l=0.13u
XMN6  G2  n2  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6  G2  n2  n1  VDD sg13_lv_pmos w=1.12u l=0.13u

.ends hoshake_mutex2_1
