* ternary cell: two 6T latches and their two compare stacks

.subckt tcam_cell WL BLA BLAB BLB BLBB SL SLB ML VDD VSS
xstore WL BLA BLAB BLB BLBB A AB B BB VDD VSS tcam_store
xcompare A B SL SLB ML VSS tcam_compare
.ends tcam_cell
