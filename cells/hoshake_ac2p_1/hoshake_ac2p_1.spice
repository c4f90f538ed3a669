* ---------------------------------------------------------------------------
* hoshake_ac2p_1.spice    Asymmetric C-element, P acts on rise only
* ---------------------------------------------------------------------------
.subckt hoshake_ac2p_1 A P Q VDD VSS

* X pull-down, A.(P + Q)
XMN1 X  A n1  VSS sg13_lv_nmos w=0.50u l=0.13u
XMN2 n1 P VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN3 n1 Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* X pull-up, !A + !P.!Q
XMP1 X  A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMP2 p1 P VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMP3 X  Q p1  VDD sg13_lv_pmos w=0.75u l=0.13u

* Output inverter
XMN4 Q X VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMP4 Q X VDD VDD sg13_lv_pmos w=0.96u l=0.13u

.ends hoshake_ac2p_1
