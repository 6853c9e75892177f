.include tcam_cell.spice
.include seg_mode.spice
.subckt tcam_segment BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 DWL MWL ML BYP MODE_EN MODE_EN_N VDD VSS
XC0 BL0 BLB0 DWL MWL SL0 SLB0 ML VGND VDDD VDD VSS M0 MB0 D0 DB0 tcam_cell
XC1 BL1 BLB1 DWL MWL SL1 SLB1 ML VGND VDDD VDD VSS M1 MB1 D1 DB1 tcam_cell
XC2 BL2 BLB2 DWL MWL SL2 SLB2 ML VGND VDDD VDD VSS M2 MB2 D2 DB2 tcam_cell
XC3 BL3 BLB3 DWL MWL SL3 SLB3 ML VGND VDDD VDD VSS M3 MB3 D3 DB3 tcam_cell
XC4 BL4 BLB4 DWL MWL SL4 SLB4 ML VGND VDDD VDD VSS M4 MB4 D4 DB4 tcam_cell
XC5 BL5 BLB5 DWL MWL SL5 SLB5 ML VGND VDDD VDD VSS M5 MB5 D5 DB5 tcam_cell
XC6 BL6 BLB6 DWL MWL SL6 SLB6 ML VGND VDDD VDD VSS M6 MB6 D6 DB6 tcam_cell
XC7 BL7 BLB7 DWL MWL SL7 SLB7 ML VGND VDDD VDD VSS M7 MB7 D7 DB7 tcam_cell
XMODE MB7 M0 BYP MODE_EN MODE_EN_N VDDD VGND VDD VSS seg_mode
.ends tcam_segment
