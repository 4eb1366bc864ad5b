* Hacsa StrongARM sense amplifier, SR latch and Q driver

.subckt hacsa_sense_amp dl dlb sae q vdd vss
* tail
xtail1 tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um in all for a 0.19 ns decision at tt
xtail2 tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um in all for a 0.19 ns decision at tt
xtail3 tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um in all for a 0.19 ns decision at tt
xtail4 tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um in all for a 0.19 ns decision at tt

* input pair, four fingers a side for the common-centroid layout
xin_dl1 x_dl dl tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt
xin_dl2 x_dl dl tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt
xin_dl3 x_dl dl tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt
xin_dl4 x_dl dl tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt
xin_dlb1 x_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt
xin_dlb2 x_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt
xin_dlb3 x_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt
xin_dlb4 x_dlb dlb tail vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8/0.4 a side: the longer gate cut the offset sigma from 3.67 to 3.22 mV at tt

* cross-coupled latch
* The nfets are low-Vt: at L = 0.15 they match as well as nfet_01v8 and keep regenerating at ss, cold.
xlatch_n_dl1 sense_dl sense_dlb x_dl vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_n_dl2 sense_dl sense_dlb x_dl vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_n_dl3 sense_dl sense_dlb x_dl vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_n_dl4 sense_dl sense_dlb x_dl vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_n_dlb1 sense_dlb sense_dl x_dlb vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_n_dlb2 sense_dlb sense_dl x_dlb vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_n_dlb3 sense_dlb sense_dl x_dlb vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_n_dlb4 sense_dlb sense_dl x_dlb vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 16.8 um a side, the core strip's width
xlatch_p_dl1 sense_dl sense_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight
xlatch_p_dl2 sense_dl sense_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight
xlatch_p_dl3 sense_dl sense_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight
xlatch_p_dl4 sense_dl sense_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight
xlatch_p_dlb1 sense_dlb sense_dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight
xlatch_p_dlb2 sense_dlb sense_dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight
xlatch_p_dlb3 sense_dlb sense_dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight
xlatch_p_dlb4 sense_dlb sense_dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 1 um a side, two rows of common centroid; restores the high side, no offset weight

* precharge while sae is low
xprecharge_sense_dl sense_dl sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles its node to VDD in the low phase
xprecharge_sense_dlb sense_dlb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles its node to VDD in the low phase
xprecharge_x_dl x_dl sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles its node to VDD in the low phase
xprecharge_x_dlb x_dlb sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles its node to VDD in the low phase
* Equalisers, one finger at each end of the upper pfet row. Without them the discharged side,
* pulled up while the latch is still on, bootstraps the held-high side to VDD + 246 mV at ff, cold.
xequalise_sense1 sense_dl sae sense_dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the two sense nodes' charge at the reset
xequalise_sense2 sense_dl sae sense_dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the two sense nodes' charge at the reset
xequalise_x1 x_dl sae x_dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the two x nodes' charge at the reset
xequalise_x2 x_dl sae x_dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the two x nodes' charge at the reset
* The tail is pulled to VDD as well, so every strobe starts from the same state whatever the last cycle was.
xprecharge_tail1 tail sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger at each end of the core, 1 um in all
xprecharge_tail2 tail sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger at each end of the core, 1 um in all

* output buffers
* The first inverter switches low, so the dip of the losing output never reaches the latch.
xbuffer_p_set set sense_dl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as its nfet, for a fast rising set
xbuffer_n_set set sense_dl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up by half for about 9 fF of wire on set, same ratio to keep the threshold
xbuffer_p_set_b set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shares the diffusion of the set device
xbuffer_n_set_b set_b set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shares the diffusion of the set device
xbuffer_p_reset reset sense_dlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as its nfet, for a fast rising reset
xbuffer_n_reset reset sense_dlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up by half for about 9 fF of wire on reset, same ratio to keep the threshold
xbuffer_p_reset_b reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shares the diffusion of the reset device
xbuffer_n_reset_b reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shares the diffusion of the reset device

* SR latch, stored is set by set_b low and cleared by reset_b low
xset_p stored set_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ raises stored; 3 um like the whole pfet strip it shares
xset_hold_p stored stored_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the set device
xset_hold_n stored stored_b set_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two pulls stored down through about 12 fF of wire
xset_n set_mid set_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two pulls stored down through about 12 fF of wire
xreset_p stored_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ raises stored_b; 3 um like the whole pfet strip it shares
xreset_hold_p stored_b stored vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the reset device
xreset_hold_n stored_b stored reset_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two pulls stored_b down through about 14 fF of wire
xreset_n reset_mid reset_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two pulls stored_b down through about 14 fF of wire

* Q driver
xq_p1 q stored_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two fingers at the end of the latch's pfet strip, for a rising Q as fast as the falling one
xq_p2 q stored_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two fingers at the end of the latch's pfet strip, for a rising Q as fast as the falling one
xq_n q stored_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as strong as the pfet for the falling edge
.ends hacsa_sense_amp
