* Hierarchical sense amplifier in the style of the schematic, for the grouping tests
.subckt hacsa_sense_amp dl dlb sae q vdd vss
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xin_dl1 x_dl dl tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
xin_dl2 x_dl dl tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
xin_dlb1 x_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
xin_dlb2 x_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
xlatch_n_dl sense_dl sense_dlb x_dl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xlatch_n_dlb sense_dlb sense_dl x_dlb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xlatch_p_dl sense_dl sense_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xlatch_p_dlb sense_dlb sense_dl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xprecharge_sense_dl sense_dl sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xprecharge_sense_dlb sense_dlb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xprecharge_x_dl x_dl sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xprecharge_x_dlb x_dlb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xprecharge_tail tail sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq_n q sense_dlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends hacsa_sense_amp

.subckt hacsa_colmux bl0 blb0 cs0 dl dlb vss
xpass bl0 cs0 dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpass_b blb0 cs0 dlb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends hacsa_colmux

.subckt hacsa_periph bl0 blb0 cs0 sae q vdd vss
xcolmux bl0 blb0 cs0 dl dlb vss hacsa_colmux
xsense dl dlb sae q vdd vss hacsa_sense_amp
.ends hacsa_periph
