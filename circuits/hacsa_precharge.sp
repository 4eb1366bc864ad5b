* Hacsa bitline and data-line precharge with equaliser

.subckt hacsa_precharge bl blb pchb vdd
xpull_bl bl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF back within 50 mV of VDD in 0.62 ns at tt, a quarter of the low phase
xpull_blb blb pchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF back within 50 mV of VDD in 0.62 ns at tt, a quarter of the low phase
xequalise bl pchb blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as strong as a pull-up, so a written pair meets halfway at once
.ends hacsa_precharge

.subckt hacsa_precharge_dl dl dlb dpchb vdd
xpull_dl dl dpchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 49 fF data line back within 50 mV of VDD in 0.47 ns at tt
xpull_dlb dlb dpchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 49 fF data line back within 50 mV of VDD in 0.47 ns at tt
xequalise dl dpchb dlb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as strong as a pull-up, so a written pair meets halfway at once
.ends hacsa_precharge_dl
