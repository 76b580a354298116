latch preset by hints, one of them on a node that does not exist
xlatch d ck q vdd 0 output_latch
.ic v(xlatch.s)=0
.NODESET v(xlatch.m)=0
  .nodeset v(xlatch.mx)=0
+ v(xlatch.mb)=1.8
