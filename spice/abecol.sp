* ABECOL top: array, row drivers, pulse generator, write drivers, mux and flash converter

.subckt abecol pre hold sel0 sel1 sel2 sel3 cmp x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd0 wd1 wd2 wd3 we trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 VDD VSS

* read wordlines and buffered write wordlines
xrows x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 pulse hold pre wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl_row0 wwl_row1 wwl_row2 wwl_row3 wwl_row4 wwl_row5 wwl_row6 wwl_row7 wwl_row8 wwl_row9 wwl_row10 wwl_row11 wwl_row12 wwl_row13 wwl_row14 wwl_row15 VDD VSS abecol_rows

xpgen hold pre trim0 trim1 trim2 trim3 pulse VDD VSS abecol_pgen

xwrite wd0 wd1 wd2 wd3 we wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 VDD VSS abecol_write

* array with precharge and bitline capacitors
xcore wwl_row0 wwl_row1 wwl_row2 wwl_row3 wwl_row4 wwl_row5 wwl_row6 wwl_row7 wwl_row8 wwl_row9 wwl_row10 wwl_row11 wwl_row12 wwl_row13 wwl_row14 wwl_row15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbl0 rbl1 rbl2 rbl3 pre VDD VSS abecol_core

xmux rbl0 rbl1 rbl2 rbl3 sel0 sel1 sel2 sel3 vin VDD VSS abecol_mux

xflash vin cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 VDD VSS abecol_flash

.ends abecol
