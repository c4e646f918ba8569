* ------------------------------------------------------------------------------
* linetag_column.spice    Sixteen cells with precharge, write and sense
* ------------------------------------------------------------------------------
.subckt linetag_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bdt wce sae din q vdd vss

* Cells
xcell0  bl blb wl0  vdd vss linetag_bitcell
xcell1  bl blb wl1  vdd vss linetag_bitcell
xcell2  bl blb wl2  vdd vss linetag_bitcell
xcell3  bl blb wl3  vdd vss linetag_bitcell
xcell4  bl blb wl4  vdd vss linetag_bitcell
xcell5  bl blb wl5  vdd vss linetag_bitcell
xcell6  bl blb wl6  vdd vss linetag_bitcell
xcell7  bl blb wl7  vdd vss linetag_bitcell
xcell8  bl blb wl8  vdd vss linetag_bitcell
xcell9  bl blb wl9  vdd vss linetag_bitcell
xcell10 bl blb wl10 vdd vss linetag_bitcell
xcell11 bl blb wl11 vdd vss linetag_bitcell
xcell12 bl blb wl12 vdd vss linetag_bitcell
xcell13 bl blb wl13 vdd vss linetag_bitcell
xcell14 bl blb wl14 vdd vss linetag_bitcell
xcell15 bl blb wl15 vdd vss linetag_bitcell

* Periphery
* Wire loads come from the extracted layout, so none are estimated here.
xprecharge bl blb bdt wce bs vdd vss linetag_precharge
xwrite     bl blb bs din vdd vss linetag_write_driver
xsense     bl blb sae q vdd vss linetag_sense_amp

.ends
