.include tcam_cell.spice
.include seg_mode.spice
.subckt tcam_segment BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 DWL MWL ML BYP MODE_EN MODE_EN_N VDD VSS
XC0 BL0 BLB0 DWLI MWLI SL0 SLB0 MLI VGND VDDD VDD VSS M0 MB0 tcam_cell
XC1 BL1 BLB1 DWLI MWLI SL1 SLB1 MLI VGND VDDD VDD VSS M1 MB1 tcam_cell
XC2 BL2 BLB2 DWLI MWLI SL2 SLB2 MLI VGND VDDD VDD VSS M2 MB2 tcam_cell
XC3 BL3 BLB3 DWLI MWLI SL3 SLB3 MLI VGND VDDD VDD VSS M3 MB3 tcam_cell
XC4 BL4 BLB4 DWLI MWLI SL4 SLB4 MLI VGND VDDD VDD VSS M4 MB4 tcam_cell
XC5 BL5 BLB5 DWLI MWLI SL5 SLB5 MLI VGND VDDD VDD VSS M5 MB5 tcam_cell
XC6 BL6 BLB6 DWLI MWLI SL6 SLB6 MLI VGND VDDD VDD VSS M6 MB6 tcam_cell
XC7 BL7 BLB7 DWLI MWLI SL7 SLB7 MLI VGND VDDD VDD VSS M7 MB7 tcam_cell
XMODE MB7 M0 BYP MODE_EN MODE_EN_N VDDD VGND VDD VSS seg_mode
* ESTIMATED WIRES (REMOVED WHEN DRAWN)
* 8 CELLS AT A 5 UM PITCH: 40 um of met1 (~0.9 ohm/um, ~0.2 fF/um), lumped at the far end.
RWML ML MLI 36 $ match line across the segment
CWML MLI VSS 8f
RWDWL DWL DWLI 36 $ data word line across the segment
CWDWL DWLI VSS 8f
RWMWL MWL MWLI 36 $ mask word line across the segment
CWMWL MWLI VSS 8f
CWVGND VGND VSS 8f $ search ground rail across the segment
CWVDDD VDDD VSS 8f $ data supply rail across the segment
* END ESTIMATED WIRES
.ends tcam_segment
