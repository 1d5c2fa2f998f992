* comparator: preamplifier and latch, comp = 1 when inp > inn

.subckt comparator inp inn comp comp_clk vbp pd vdda vssa

xpreamp inp inn outp outn vbp pd vdda vssa preamp

xlatch outp outn comp comp_clk vdda vssa latch

.ends comparator
