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
xprecharge bl blb bdt wce bs vdd vss linetag_precharge
xwrite     bl blb bs din vdd vss linetag_write_driver
xsense     bl blb sae q vdd vss linetag_sense_amp

* Wire estimates
* From a cell of about 2.6 um by 1.6 um: 12 fF on each bitline, 0.6 fF on
* each wordline, and 4 fF on each of BDT, WCE and SAE.
cbl    bl    vss 12f
cblb   blb   vss 12f
cwl0   wl0   vss 0.6f
cwl1   wl1   vss 0.6f
cwl2   wl2   vss 0.6f
cwl3   wl3   vss 0.6f
cwl4   wl4   vss 0.6f
cwl5   wl5   vss 0.6f
cwl6   wl6   vss 0.6f
cwl7   wl7   vss 0.6f
cwl8   wl8   vss 0.6f
cwl9   wl9   vss 0.6f
cwl10  wl10  vss 0.6f
cwl11  wl11  vss 0.6f
cwl12  wl12  vss 0.6f
cwl13  wl13  vss 0.6f
cwl14  wl14  vss 0.6f
cwl15  wl15  vss 0.6f
cbdt   bdt   vss 4f
cwce   wce   vss 4f
csae   sae   vss 4f
.ends
