* didwake top: five blocks and their estimated wire loads
.subckt didwake RFIN RFX VSTORE WAKE PD TUNE3 TUNE2 TUNE1 TUNE0 TRIM2 TRIM1 TRIM0 VDD VSS
Xtune RFIN RFX TUNE3 TUNE2 TUNE1 TUNE0 VDD VSS dw_tune
Xrect RFX VSTORE VSS dw_rect
Xdet VSTORE TRIM2 TRIM1 TRIM0 DET LIM VSS dw_det
Xls DET PD VSTORE VDD WAKE VSS dw_ls
Xclamp RFX VSTORE LIM PD VDD VSS dw_clamp

* WIRE LOADS
* RF feed from the bank to the rectifier and clamp, about 300 um of Metal5
Xw_rfx RFX VSS cparasitic c=30f
Xw_rfin RFIN VSS cparasitic c=10f
* storage net across the macro
Xw_vstore VSTORE VSS cparasitic c=20f
Xw_det DET VSS cparasitic c=2f
Xw_lim LIM VSS cparasitic c=2f
Xw_wake WAKE VSS cparasitic c=5f
.ends didwake
