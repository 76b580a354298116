latch preset by .ic only
xlatch d ck q vdd 0 output_latch
.ic v(xlatch.s)=0
+ v(xlatch.m)=0
* .nodeset v(xlatch.mb)=1.8
.control
echo ".nodeset is not used"
.endc
