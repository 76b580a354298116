* sixteen stability sense amplifiers and their bias, amplifier 0 next to the pulse generator

.subckt sa_array ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 ML9 ML10 ML11 ML12 ML13 ML14 ML15
+ MLRST PRE EXCB PD BIAS0 BIAS1 VBSN
+ SOUT0 SOUT1 SOUT2 SOUT3 SOUT4 SOUT5 SOUT6 SOUT7 SOUT8 SOUT9 SOUT10 SOUT11 SOUT12 SOUT13 SOUT14 SOUT15
+ VDDA VSS

* the beta multiplier's loop is closed here
xbias PD BIAS0 BIAS1 na na vgref vbfeed vbfol VBSN VDDA VSS bias

* amplifiers
xamp0 ML0 mlrst0 pre0 excb0 vgref vbfeed vbfol SOUT0 VDDA VSS sense_amp
xamp1 ML1 mlrst1 pre1 excb1 vgref vbfeed vbfol SOUT1 VDDA VSS sense_amp
xamp2 ML2 mlrst2 pre2 excb2 vgref vbfeed vbfol SOUT2 VDDA VSS sense_amp
xamp3 ML3 mlrst3 pre3 excb3 vgref vbfeed vbfol SOUT3 VDDA VSS sense_amp
xamp4 ML4 mlrst4 pre4 excb4 vgref vbfeed vbfol SOUT4 VDDA VSS sense_amp
xamp5 ML5 mlrst5 pre5 excb5 vgref vbfeed vbfol SOUT5 VDDA VSS sense_amp
xamp6 ML6 mlrst6 pre6 excb6 vgref vbfeed vbfol SOUT6 VDDA VSS sense_amp
xamp7 ML7 mlrst7 pre7 excb7 vgref vbfeed vbfol SOUT7 VDDA VSS sense_amp
xamp8 ML8 mlrst8 pre8 excb8 vgref vbfeed vbfol SOUT8 VDDA VSS sense_amp
xamp9 ML9 mlrst9 pre9 excb9 vgref vbfeed vbfol SOUT9 VDDA VSS sense_amp
xamp10 ML10 mlrst10 pre10 excb10 vgref vbfeed vbfol SOUT10 VDDA VSS sense_amp
xamp11 ML11 mlrst11 pre11 excb11 vgref vbfeed vbfol SOUT11 VDDA VSS sense_amp
xamp12 ML12 mlrst12 pre12 excb12 vgref vbfeed vbfol SOUT12 VDDA VSS sense_amp
xamp13 ML13 mlrst13 pre13 excb13 vgref vbfeed vbfol SOUT13 VDDA VSS sense_amp
xamp14 ML14 mlrst14 pre14 excb14 vgref vbfeed vbfol SOUT14 VDDA VSS sense_amp
xamp15 ML15 mlrst15 pre15 excb15 vgref vbfeed vbfol SOUT15 VDDA VSS sense_amp

* control-line wire along the column, an estimate: 80 um of metal 2, 4.5 ohm and 0.6 fF per amplifier
rmlrst0 MLRST mlrst0 4.5
cmlrst0 mlrst0 VSS 0.6f
rmlrst1 mlrst0 mlrst1 4.5
cmlrst1 mlrst1 VSS 0.6f
rmlrst2 mlrst1 mlrst2 4.5
cmlrst2 mlrst2 VSS 0.6f
rmlrst3 mlrst2 mlrst3 4.5
cmlrst3 mlrst3 VSS 0.6f
rmlrst4 mlrst3 mlrst4 4.5
cmlrst4 mlrst4 VSS 0.6f
rmlrst5 mlrst4 mlrst5 4.5
cmlrst5 mlrst5 VSS 0.6f
rmlrst6 mlrst5 mlrst6 4.5
cmlrst6 mlrst6 VSS 0.6f
rmlrst7 mlrst6 mlrst7 4.5
cmlrst7 mlrst7 VSS 0.6f
rmlrst8 mlrst7 mlrst8 4.5
cmlrst8 mlrst8 VSS 0.6f
rmlrst9 mlrst8 mlrst9 4.5
cmlrst9 mlrst9 VSS 0.6f
rmlrst10 mlrst9 mlrst10 4.5
cmlrst10 mlrst10 VSS 0.6f
rmlrst11 mlrst10 mlrst11 4.5
cmlrst11 mlrst11 VSS 0.6f
rmlrst12 mlrst11 mlrst12 4.5
cmlrst12 mlrst12 VSS 0.6f
rmlrst13 mlrst12 mlrst13 4.5
cmlrst13 mlrst13 VSS 0.6f
rmlrst14 mlrst13 mlrst14 4.5
cmlrst14 mlrst14 VSS 0.6f
rmlrst15 mlrst14 mlrst15 4.5
cmlrst15 mlrst15 VSS 0.6f
rpre0 PRE pre0 4.5
cpre0 pre0 VSS 0.6f
rpre1 pre0 pre1 4.5
cpre1 pre1 VSS 0.6f
rpre2 pre1 pre2 4.5
cpre2 pre2 VSS 0.6f
rpre3 pre2 pre3 4.5
cpre3 pre3 VSS 0.6f
rpre4 pre3 pre4 4.5
cpre4 pre4 VSS 0.6f
rpre5 pre4 pre5 4.5
cpre5 pre5 VSS 0.6f
rpre6 pre5 pre6 4.5
cpre6 pre6 VSS 0.6f
rpre7 pre6 pre7 4.5
cpre7 pre7 VSS 0.6f
rpre8 pre7 pre8 4.5
cpre8 pre8 VSS 0.6f
rpre9 pre8 pre9 4.5
cpre9 pre9 VSS 0.6f
rpre10 pre9 pre10 4.5
cpre10 pre10 VSS 0.6f
rpre11 pre10 pre11 4.5
cpre11 pre11 VSS 0.6f
rpre12 pre11 pre12 4.5
cpre12 pre12 VSS 0.6f
rpre13 pre12 pre13 4.5
cpre13 pre13 VSS 0.6f
rpre14 pre13 pre14 4.5
cpre14 pre14 VSS 0.6f
rpre15 pre14 pre15 4.5
cpre15 pre15 VSS 0.6f
rexcb0 EXCB excb0 4.5
cexcb0 excb0 VSS 0.6f
rexcb1 excb0 excb1 4.5
cexcb1 excb1 VSS 0.6f
rexcb2 excb1 excb2 4.5
cexcb2 excb2 VSS 0.6f
rexcb3 excb2 excb3 4.5
cexcb3 excb3 VSS 0.6f
rexcb4 excb3 excb4 4.5
cexcb4 excb4 VSS 0.6f
rexcb5 excb4 excb5 4.5
cexcb5 excb5 VSS 0.6f
rexcb6 excb5 excb6 4.5
cexcb6 excb6 VSS 0.6f
rexcb7 excb6 excb7 4.5
cexcb7 excb7 VSS 0.6f
rexcb8 excb7 excb8 4.5
cexcb8 excb8 VSS 0.6f
rexcb9 excb8 excb9 4.5
cexcb9 excb9 VSS 0.6f
rexcb10 excb9 excb10 4.5
cexcb10 excb10 VSS 0.6f
rexcb11 excb10 excb11 4.5
cexcb11 excb11 VSS 0.6f
rexcb12 excb11 excb12 4.5
cexcb12 excb12 VSS 0.6f
rexcb13 excb12 excb13 4.5
cexcb13 excb13 VSS 0.6f
rexcb14 excb13 excb14 4.5
cexcb14 excb14 VSS 0.6f
rexcb15 excb14 excb15 4.5
cexcb15 excb15 VSS 0.6f

* bias lines along the column, an estimate
cvgref vgref VSS 10f
cvbfeed vbfeed VSS 10f
cvbfol vbfol VSS 10f
.ends sa_array
