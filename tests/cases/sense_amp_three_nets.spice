* Flat sense amplifier with an instance that lost its drain, for a garbled-input test
.subckt hacsa_periph sae q vdd vss
X1 dl xsense_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
X2 xsense_x_dlb dlb xsense_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
X3 xsense_sense_dl xsense_sense_dlb xsense_x_dl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends hacsa_periph
