* nz_core: OTA, CMFB and switch network of the nahzero macro

.subckt nz_core VDDA VSS PD SNS_P SNS_N OUTP OUTN VCM NBIAS PBIAS AZ AZB SMP SMPB AMP AMPB
+ PRE PREB P1 P1B P2 P2B
xota VDDA VSS PD INP INN OUTP OUTN NBIAS PBIAS CMC SMP SMPB nz_ota
xcmfb VDDA VSS OUTP OUTN VCM NBIAS CMC PRE PREB P1 P1B P2 P2B nz_cmfb
xsw VDDA VSS SNS_P SNS_N INP INN OUTP OUTN VCM AZ AZB SMP SMPB AMP AMPB nz_sw

* Wire loads between the blocks
* The summing nodes are kept short beside the capacitor array; the outputs run
* across it to the CMFB and the pins.
xcwinp INP VSS cparasitic C=8f
xcwinn INN VSS cparasitic C=8f
xcwoutp OUTP VSS cparasitic C=25f
xcwoutn OUTN VSS cparasitic C=25f
xcwnbias NBIAS VSS cparasitic C=20f
.ends nz_core
