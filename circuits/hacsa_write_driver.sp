* Hacsa write driver, two tristate inverters onto the data lines

.subckt hacsa_write_driver d db wen dl dlb vdd vss
* enable complement
* one half at each end of the rows, so both data lines see the inverter alike
xwen_p1 wenb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two 2 um gates, pull-up side only
xwen_p2 wenb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two 2 um gates, pull-up side only
xwen_n1 wenb wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the kit's narrowest, twice
xwen_n2 wenb wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the kit's narrowest, twice

* dl = d
xdl_pull dl_up db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the precharged high line only
xdl_pull_enable dl wenb dl_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the precharged high line only
* Each 6 um sink is two 3 um fingers, so the stack folds into one 3 um row.
xdl_sink_enable1 dl wen dl_down vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt
xdl_sink_enable2 dl wen dl_down vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt
xdl_sink1 dl_down db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt
xdl_sink2 dl_down db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt

* dlb = not d
xdlb_pull dlb_up d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the precharged high line only
xdlb_pull_enable dlb wenb dlb_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the precharged high line only
xdlb_sink_enable1 dlb wen dlb_down vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt
xdlb_sink_enable2 dlb wen dlb_down vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt
xdlb_sink1 dlb_down d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt
xdlb_sink2 dlb_down d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two 6 um pulls 80 fF and the far cell low in 0.25 ns at tt
.ends hacsa_write_driver
