* ---------------------------------------------------------------------------
* hoshake_hbctl_1.spice    Four-phase half-buffer latch controller
* ---------------------------------------------------------------------------
.subckt hoshake_hbctl_1 RIN AOUT RESET_B ROUT AIN EN VDD VSS

* AOUT inverter
XMN0  AN  AOUT    VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0  AN  AOUT    VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* X pull-down, (RIN.AN + Q.(RIN + AN)).RESET_B. RIN sits next to X, because RIN
* rising to EN falling is the arc closest to its composite at 0.5 V.
XMN1  X   RIN     n1  VSS sg13_lv_nmos w=0.95u l=0.13u
XMN2  n1  AN      f   VSS sg13_lv_nmos w=0.95u l=0.13u
XMN3  X   Q       n2  VSS sg13_lv_nmos w=0.50u l=0.13u
XMN4  n2  AN      f   VSS sg13_lv_nmos w=0.50u l=0.13u
XMN5  n2  RIN     f   VSS sg13_lv_nmos w=0.50u l=0.13u
XMN6A f   RESET_B VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XMN6B f   RESET_B VSS VSS sg13_lv_nmos w=0.95u l=0.13u

* X pull-up, !RIN.!AN + !Q.(!RIN + !AN) + !RESET_B
XMP1  X   RIN     p1  VDD sg13_lv_pmos w=0.95u l=0.13u
XMP2  p1  AN      VDD VDD sg13_lv_pmos w=0.95u l=0.13u
XMP3  X   Q       p2  VDD sg13_lv_pmos w=0.50u l=0.13u
XMP4  p2  AN      VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMP5  p2  RIN     VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMP6  X   RESET_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u

* Core output, held state and the EN driver's input
XMN7  Q   X       VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP7  Q   X       VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* Separate output stages for ROUT and AIN
XMN8  ROUT X      VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8  ROUT X      VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN9  AIN  X      VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP9  AIN  X      VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* EN for eight sg13g2_dlhq_1 gates and their wire, two fingers
XMN10A EN  Q      VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN10B EN  Q      VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP10A EN  Q      VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP10B EN  Q      VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends hoshake_hbctl_1
