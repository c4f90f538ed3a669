* ---------------------------------------------------------------------------
* hoshake_vthn.spice    NMOS threshold test structure
* ---------------------------------------------------------------------------
.subckt hoshake_vthn D G VDD VSS

* W/L 1.00/0.13 um as two 0.50 um fingers about the drain
XMN1a D G VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN1b D G VSS VSS sg13_lv_nmos w=0.50u l=0.13u

.ends hoshake_vthn
