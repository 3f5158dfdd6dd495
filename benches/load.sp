* Receiver load on the bias outputs
.include slice.sp

Xslice1 vbias1 rf1 drain1 0 slice
Vdrain1 drain1 0 0.6
Rrf1 rf1 0 50
Xslice2 vbias2 rf2 drain2 0 slice
Vdrain2 drain2 0 0.6
Rrf2 rf2 0 50
Xslice3 vbias3 rf3 drain3 0 slice
Vdrain3 drain3 0 0.6
Rrf3 rf3 0 50
Xslice4 vbias4 rf4 drain4 0 slice
Vdrain4 drain4 0 0.6
Rrf4 rf4 0 50
Xslice5 vbias5 rf5 drain5 0 slice
Vdrain5 drain5 0 0.6
Rrf5 rf5 0 50
Xslice6 vbias6 rf6 drain6 0 slice
Vdrain6 drain6 0 0.6
Rrf6 rf6 0 50
Xslice7 vbias7 rf7 drain7 0 slice
Vdrain7 drain7 0 0.6
Rrf7 rf7 0 50
Xslice8 vbias8 rf8 drain8 0 slice
Vdrain8 drain8 0 0.6
Rrf8 rf8 0 50
