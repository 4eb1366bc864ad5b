* Flat sense amplifier in the style of the extracted block, for the grouping tests
.subckt hacsa_periph bl0 blb0 cs0 cs0b pchb dpchb sae q vdd vss
X1 xsense_x_dl dl xsense_tail vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
X2 xsense_tail dl xsense_x_dl vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
X3 xsense_x_dlb dlb xsense_tail vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
X4 xsense_tail dlb xsense_x_dlb vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28
+ as=0.56 ps=4.28 w=4 l=0.3
X5 xsense_sense_dl xsense_sense_dlb xsense_x_dl vss sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=1.16 ps=8.58 w=4 l=0.15
X6 xsense_x_dlb xsense_sense_dl xsense_sense_dlb vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.56 ps=4.28 w=4 l=0.15
X7 vdd xsense_sense_dlb xsense_sense_dl vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.28 ps=2.28 w=2 l=0.15
X8 xsense_sense_dlb xsense_sense_dl vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.58 ps=4.58 w=2 l=0.15
X9 xsense_sense_dl sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.14 ps=1.28 w=1 l=0.15
X10 vdd sae xsense_sense_dlb vdd sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=0.15
X11 vdd sae xsense_x_dl vdd sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=0.15
X12 xsense_x_dlb sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.14 ps=1.28 w=1 l=0.15
* tail, its precharge, and dummies on the tail
X13 xsense_tail sae vss vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X14 xsense_tail sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X15 xsense_tail xsense_tail xsense_tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.3
* an output inverter, whose gate is an amplifier output too
X16 xsense_set xsense_sense_dl vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X17 vdd xsense_sense_dl xsense_set vdd sky130_fd_pr__pfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15 $ wire load
* column switch, so that dl and dlb reach the block's pins
X18 bl0 cs0 dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X19 blb0 cs0 dlb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw1 dl xsense_tail 1.34909e-15
Cw2 dlb xsense_tail 1.34408e-15
.ends hacsa_periph
