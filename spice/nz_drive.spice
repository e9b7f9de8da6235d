* nz_drive: switch and power-down drivers of the nahzero macro, kit sg13g2 cells

.subckt nz_drive VDDA VDDD VSS SEQ_PD SEQ_AZ SEQ_SMP SEQ_AMP SEQ_PRE SEQ_P1 SEQ_P2
+ SEQ_TRACK SEQ_READY PD PDB AZ AZB SMP SMPB AMP AMPB PRE PREB P1 P1B P2 P2B TRACK READY

* Power-down drive on VDDA
* Both inverters sit on VDDA, so a VDDD below VDDA can never leave a header
* gate short of its source (R6).
xpd1 PDB SEQ_PD VDDA VSS sg13g2_inv_1
xpd2 PD PDB VDDA VSS sg13g2_inv_1

* Switch pairs on VDDD
* The complement comes first, so the true gate lags it by one inverter and the
* transmission gates never see both halves closed from a stale complement.
xaz1 AZB SEQ_AZ VDDD VSS sg13g2_inv_1
xaz2 AZ AZB VDDD VSS sg13g2_inv_1
xsmp1 SMPB SEQ_SMP VDDD VSS sg13g2_inv_1
xsmp2 SMP SMPB VDDD VSS sg13g2_inv_1
xamp1 AMPB SEQ_AMP VDDD VSS sg13g2_inv_1
xamp2 AMP AMPB VDDD VSS sg13g2_inv_1
xpre1 PREB SEQ_PRE VDDD VSS sg13g2_inv_1
xpre2 PRE PREB VDDD VSS sg13g2_inv_1
xp11 P1B SEQ_P1 VDDD VSS sg13g2_inv_1
xp12 P1 P1B VDDD VSS sg13g2_inv_1
xp21 P2B SEQ_P2 VDDD VSS sg13g2_inv_1
xp22 P2 P2B VDDD VSS sg13g2_inv_1

* Status outputs
xtrack TRACK SEQ_TRACK VDDD VSS sg13g2_buf_1
xready READY SEQ_READY VDDD VSS sg13g2_buf_1
.ends nz_drive
