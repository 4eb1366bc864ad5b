* Hacsa periphery of one bit

.subckt hacsa_periph bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b pchb dpchb wen d db sae q vdd vss
* bitline precharge
xprecharge0 bl0 blb0 pchb vdd hacsa_precharge
xprecharge1 bl1 blb1 pchb vdd hacsa_precharge
xprecharge2 bl2 blb2 pchb vdd hacsa_precharge
xprecharge3 bl3 blb3 pchb vdd hacsa_precharge

* column switch and data lines
xcolmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b dl dlb vdd vss hacsa_colmux
xprecharge_dl dl dlb dpchb vdd hacsa_precharge_dl
xwrite d db wen dl dlb vdd vss hacsa_write_driver
xsense dl dlb sae q vdd vss hacsa_sense_amp

.ends hacsa_periph
