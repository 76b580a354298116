* dummy search line: the same driver load and wire as a real column, far end brought out

.subckt dummy_column SL FAR VDD VSS

* cells with their lines tied off, so that only the compare-gate load remains
xcell0 VSS VDD VDD VDD VDD SL VSS VSS VDD VSS tcam_cell
xcell1 VSS VDD VDD VDD VDD sl_1 VSS VSS VDD VSS tcam_cell
xcell2 VSS VDD VDD VDD VDD sl_2 VSS VSS VDD VSS tcam_cell
xcell3 VSS VDD VDD VDD VDD sl_3 VSS VSS VDD VSS tcam_cell
xcell4 VSS VDD VDD VDD VDD sl_4 VSS VSS VDD VSS tcam_cell
xcell5 VSS VDD VDD VDD VDD sl_5 VSS VSS VDD VSS tcam_cell
xcell6 VSS VDD VDD VDD VDD sl_6 VSS VSS VDD VSS tcam_cell
xcell7 VSS VDD VDD VDD VDD sl_7 VSS VSS VDD VSS tcam_cell
xcell8 VSS VDD VDD VDD VDD sl_8 VSS VSS VDD VSS tcam_cell
xcell9 VSS VDD VDD VDD VDD sl_9 VSS VSS VDD VSS tcam_cell
xcell10 VSS VDD VDD VDD VDD sl_10 VSS VSS VDD VSS tcam_cell
xcell11 VSS VDD VDD VDD VDD sl_11 VSS VSS VDD VSS tcam_cell
xcell12 VSS VDD VDD VDD VDD sl_12 VSS VSS VDD VSS tcam_cell
xcell13 VSS VDD VDD VDD VDD sl_13 VSS VSS VDD VSS tcam_cell
xcell14 VSS VDD VDD VDD VDD sl_14 VSS VSS VDD VSS tcam_cell
xcell15 VSS VDD VDD VDD VDD sl_15 VSS VSS VDD VSS tcam_cell

* search-line wire, the same estimate as the array's: 4.5 ohm and 0.80 fF per row
csl_0 SL VSS 0.80f
rsl_1 SL sl_1 4.5
csl_1 sl_1 VSS 0.80f
rsl_2 sl_1 sl_2 4.5
csl_2 sl_2 VSS 0.80f
rsl_3 sl_2 sl_3 4.5
csl_3 sl_3 VSS 0.80f
rsl_4 sl_3 sl_4 4.5
csl_4 sl_4 VSS 0.80f
rsl_5 sl_4 sl_5 4.5
csl_5 sl_5 VSS 0.80f
rsl_6 sl_5 sl_6 4.5
csl_6 sl_6 VSS 0.80f
rsl_7 sl_6 sl_7 4.5
csl_7 sl_7 VSS 0.80f
rsl_8 sl_7 sl_8 4.5
csl_8 sl_8 VSS 0.80f
rsl_9 sl_8 sl_9 4.5
csl_9 sl_9 VSS 0.80f
rsl_10 sl_9 sl_10 4.5
csl_10 sl_10 VSS 0.80f
rsl_11 sl_10 sl_11 4.5
csl_11 sl_11 VSS 0.80f
rsl_12 sl_11 sl_12 4.5
csl_12 sl_12 VSS 0.80f
rsl_13 sl_12 sl_13 4.5
csl_13 sl_13 VSS 0.80f
rsl_14 sl_13 sl_14 4.5
csl_14 sl_14 VSS 0.80f
rsl_15 sl_14 sl_15 4.5
csl_15 sl_15 VSS 0.80f
rfar sl_15 FAR 0.1
.ends dummy_column
