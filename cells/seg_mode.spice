.subckt seg_mode MB_MSB M_LSB BYP MODE_EN MODE_EN_N VDDD VGND VDD VSS
XHDR VDDD MB_MSB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header: hvt 1.0/0.35, the lowest off-current of the hvt sizes measured (0.03 pA at ss_cold, < 1 % of 8 data cells); on, wakes 40 fF in ~1 ns
XFRC VDDD MODE_EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ force device: same as the header, on while MODE_EN = 0
XDIO VGND VGND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode-connected footer: sets the idle raised ground where its current meets the stacks' leakage
XBLS VGND M_LSB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ all-care bypass: ~0.3 kohm, a single miss's 100 uA drops ~30 mV; drawn as two 2.0 fingers
XBPS VGND BYP VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ search bypass: 1 um, narrow for its channel charge, which BYP's fall leaves on VGND (11 to 16 mV below VSS after a search, 28 to 39 mV at 4 um, extracted); a single miss 12 % slower at ss_cold; VGND within 1 mV of VSS one 2 ns step after BYP rises
XBME VGND MODE_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mode control held off: VGND on true ground, as the conventional tile; drawn as two 2.0 fingers
.ends seg_mode
