* ---------------------------------------------------------------------------
* hoshake_vthn.spice    NMOS threshold test structure
* ---------------------------------------------------------------------------
.subckt hoshake_vthn D G VSS

* W/L 1.00/0.13 um in one finger, drawn by the kit's nmos PCell
XMN1 D G VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

.ends hoshake_vthn
