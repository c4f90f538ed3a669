* ---------------------------------------------------------------------------
* hoshake_dlym8_1.spice    Matched delay of eight taps
* ---------------------------------------------------------------------------
.subckt hoshake_dlym8_1 A Y VDD VSS

* Inverse of A for the NOR stages
XMNI  AN  A   VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPI  AN  A   VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* Tap 1, NAND2: falls through the stack while A is high, set high by A low
XMN1A S1  A   n1  VSS sg13_lv_nmos w=1.00u l=0.13u
XMN1B n1  A   VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMP1A S1  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMP1B S1  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* Tap 2, NOR2: rises through the stack while AN is low, cleared by AN high
XMP2A S2  S1  p2  VDD sg13_lv_pmos w=2.00u l=0.13u
XMP2B p2  AN  VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XMN2A S2  S1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN2B S2  AN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Tap 3, NAND2: falls through the stack while A is high, set high by A low
XMN3A S3  S2  n3  VSS sg13_lv_nmos w=1.00u l=0.13u
XMN3B n3  A   VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMP3A S3  S2  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMP3B S3  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* Tap 4, NOR2: rises through the stack while AN is low, cleared by AN high
XMP4A S4  S3  p4  VDD sg13_lv_pmos w=2.00u l=0.13u
XMP4B p4  AN  VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XMN4A S4  S3  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN4B S4  AN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Tap 5, NAND2: falls through the stack while A is high, set high by A low
XMN5A S5  S4  n5  VSS sg13_lv_nmos w=1.00u l=0.13u
XMN5B n5  A   VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMP5A S5  S4  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMP5B S5  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* Tap 6, NOR2: rises through the stack while AN is low, cleared by AN high
XMP6A S6  S5  p6  VDD sg13_lv_pmos w=2.00u l=0.13u
XMP6B p6  AN  VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XMN6A S6  S5  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN6B S6  AN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Tap 7, NAND2: falls through the stack while A is high, set high by A low
XMN7A S7  S6  n7  VSS sg13_lv_nmos w=1.00u l=0.13u
XMN7B n7  A   VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMP7A S7  S6  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMP7B S7  A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* Tap 8, NOR2: rises through the stack while AN is low, cleared by AN high
XMP8A Y   S7  p8  VDD sg13_lv_pmos w=2.00u l=0.13u
XMP8B p8  AN  VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XMN8A Y   S7  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN8B Y   AN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends hoshake_dlym8_1
