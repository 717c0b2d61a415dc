.subckt edram_column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_b sae qen wen sel d vref q vdd vss
* cells
xcell0 wwl0 rwl0 wbl rbl vdd vss edram_cell
xcell1 wwl1 rwl1 wbl rbl vdd vss edram_cell
xcell2 wwl2 rwl2 wbl rbl vdd vss edram_cell
xcell3 wwl3 rwl3 wbl rbl vdd vss edram_cell
xcell4 wwl4 rwl4 wbl rbl vdd vss edram_cell
xcell5 wwl5 rwl5 wbl rbl vdd vss edram_cell
xcell6 wwl6 rwl6 wbl rbl vdd vss edram_cell
xcell7 wwl7 rwl7 wbl rbl vdd vss edram_cell
xcell8 wwl8 rwl8 wbl rbl vdd vss edram_cell
xcell9 wwl9 rwl9 wbl rbl vdd vss edram_cell
xcell10 wwl10 rwl10 wbl rbl vdd vss edram_cell
xcell11 wwl11 rwl11 wbl rbl vdd vss edram_cell
xcell12 wwl12 rwl12 wbl rbl vdd vss edram_cell
xcell13 wwl13 rwl13 wbl rbl vdd vss edram_cell
xcell14 wwl14 rwl14 wbl rbl vdd vss edram_cell
xcell15 wwl15 rwl15 wbl rbl vdd vss edram_cell

* periphery
xpre pre_b rbl vdd vss rbl_precharge
xsa sae qen rbl vref dsa q wbl vdd vss sense_amp
xwd d dsa sel wen wbl vdd vss write_driver
.ends
