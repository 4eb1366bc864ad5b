* Hacsa periphery of one bit

.subckt hacsa_periph bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b pchb dpchb wen d db sae q vdd vss
* bitline precharge
xprecharge0 bl0 blb0 pchb vdd hacsa_precharge
xprecharge1 bl1 blb1 pchb vdd hacsa_precharge
xprecharge2 bl2 blb2 pchb vdd hacsa_precharge
xprecharge3 bl3 blb3 pchb vdd hacsa_precharge

* column switch and data lines
xcolmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b dl_mux dlb_mux vdd vss hacsa_colmux
xprecharge_dl dl dlb dpchb vdd hacsa_precharge_dl
xwrite d db wen dl dlb vdd vss hacsa_write_driver
xsense dl dlb sae q vdd vss hacsa_sense_amp

* data-line wire, estimated until drawn
* Each line runs about 20 um, 10.4 um across the four columns and 10 um down to the sense amplifier.
rwire_dl dl_mux dl 18 $ 20 um at 0.9 ohm/um
cwire_dl_mux dl_mux vss 2f $ half of 20 um at 0.2 fF/um
cwire_dl dl vss 2f $ half of 20 um at 0.2 fF/um
rwire_dlb dlb_mux dlb 18 $ 20 um at 0.9 ohm/um
cwire_dlb_mux dlb_mux vss 2f $ half of 20 um at 0.2 fF/um
cwire_dlb dlb vss 2f $ half of 20 um at 0.2 fF/um
.ends hacsa_periph
