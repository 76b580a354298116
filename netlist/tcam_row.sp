* one 16-bit word, column 0 at the sense amplifier end of ML

.subckt tcam_row VDD VSS WL BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3
+ BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7
+ BLA8 BLAB8 BLB8 BLBB8 BLA9 BLAB9 BLB9 BLBB9 BLA10 BLAB10 BLB10 BLBB10 BLA11 BLAB11 BLB11 BLBB11
+ BLA12 BLAB12 BLB12 BLBB12 BLA13 BLAB13 BLB13 BLBB13 BLA14 BLAB14 BLB14 BLBB14 BLA15 BLAB15 BLB15
+ BLBB15 SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 SL8 SLB8 SL9 SLB9
+ SL10 SLB10 SL11 SLB11 SL12 SLB12 SL13 SLB13 SL14 SLB14 SL15 SLB15 ML

* cells
xcell0 WL BLA0 BLAB0 BLB0 BLBB0 SL0 SLB0 ML VDD VSS tcam_cell
xcell1 WL BLA1 BLAB1 BLB1 BLBB1 SL1 SLB1 ml1 VDD VSS tcam_cell
xcell2 WL BLA2 BLAB2 BLB2 BLBB2 SL2 SLB2 ml2 VDD VSS tcam_cell
xcell3 WL BLA3 BLAB3 BLB3 BLBB3 SL3 SLB3 ml3 VDD VSS tcam_cell
xcell4 WL BLA4 BLAB4 BLB4 BLBB4 SL4 SLB4 ml4 VDD VSS tcam_cell
xcell5 WL BLA5 BLAB5 BLB5 BLBB5 SL5 SLB5 ml5 VDD VSS tcam_cell
xcell6 WL BLA6 BLAB6 BLB6 BLBB6 SL6 SLB6 ml6 VDD VSS tcam_cell
xcell7 WL BLA7 BLAB7 BLB7 BLBB7 SL7 SLB7 ml7 VDD VSS tcam_cell
xcell8 WL BLA8 BLAB8 BLB8 BLBB8 SL8 SLB8 ml8 VDD VSS tcam_cell
xcell9 WL BLA9 BLAB9 BLB9 BLBB9 SL9 SLB9 ml9 VDD VSS tcam_cell
xcell10 WL BLA10 BLAB10 BLB10 BLBB10 SL10 SLB10 ml10 VDD VSS tcam_cell
xcell11 WL BLA11 BLAB11 BLB11 BLBB11 SL11 SLB11 ml11 VDD VSS tcam_cell
xcell12 WL BLA12 BLAB12 BLB12 BLBB12 SL12 SLB12 ml12 VDD VSS tcam_cell
xcell13 WL BLA13 BLAB13 BLB13 BLBB13 SL13 SLB13 ml13 VDD VSS tcam_cell
xcell14 WL BLA14 BLAB14 BLB14 BLBB14 SL14 SLB14 ml14 VDD VSS tcam_cell
xcell15 WL BLA15 BLAB15 BLB15 BLBB15 SL15 SLB15 ml15 VDD VSS tcam_cell

* match line
xwire ML ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 VSS ml_wire
.ends tcam_row

* match-line wire, an estimate: 80 um of metal 1 at 0.12 fF/um, 5 um and 4.5 ohm per cell
.subckt ml_wire ML ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 VSS
cml0 ML VSS 0.6f
rml1 ML ml1 4.5
cml1 ml1 VSS 0.6f
rml2 ml1 ml2 4.5
cml2 ml2 VSS 0.6f
rml3 ml2 ml3 4.5
cml3 ml3 VSS 0.6f
rml4 ml3 ml4 4.5
cml4 ml4 VSS 0.6f
rml5 ml4 ml5 4.5
cml5 ml5 VSS 0.6f
rml6 ml5 ml6 4.5
cml6 ml6 VSS 0.6f
rml7 ml6 ml7 4.5
cml7 ml7 VSS 0.6f
rml8 ml7 ml8 4.5
cml8 ml8 VSS 0.6f
rml9 ml8 ml9 4.5
cml9 ml9 VSS 0.6f
rml10 ml9 ml10 4.5
cml10 ml10 VSS 0.6f
rml11 ml10 ml11 4.5
cml11 ml11 VSS 0.6f
rml12 ml11 ml12 4.5
cml12 ml12 VSS 0.6f
rml13 ml12 ml13 4.5
cml13 ml13 VSS 0.6f
rml14 ml13 ml14 4.5
cml14 ml14 VSS 0.6f
rml15 ml14 ml15 4.5
cml15 ml15 VSS 0.6f
.ends ml_wire
