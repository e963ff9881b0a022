# D and DN of unequal depth

The sequencer made D as `awake ? level : 0` and DN as its complement, so synthesis gave DN one inversion more than D. The routed block put up to 49.0 ps between their arrivals at its pins at the slow Liberty corner (bit 7, D falling) and 20.7 ps at the fast corner (`make flow`). With that difference applied to DN the glitch rows could not hold at ff_hot (see the record "Code-change glitch with DN late").

## Cause
From one code input, any logic that drives D and DN combinationally passes an odd number of inversions on one side and an even number on the other, so the two paths never match. Reset values make it worse: in power-down D must be 0 and DN 1, and the cell library's only flop with an asynchronous set is a scan flop.

## Attempts
1. A NOR gate for D and a NAND gate for DN after the same flops, taken through `make flow` on a copy of the sequencer: 76 ps at the slow corner, because the NOR's series PMOS pull-up is slow.
2. Separate flops for D and DN with the scan flop's set for DN. The slow Liberty's tables give its CLK-to-Q rise 86 to 93 ps later than its fall at light loads (sg13g2_sdfbbp_1), against about 1 to 13 ps for the plain reset flop (sg13g2_dfrbpq_1), so it was not taken through the flow.

## Fix
Each bit of D and of DN has its own reset flop (held and held_n), loaded at the same rising edge of CLK, and leaves through one two-input gate of two stages and an output buffer of the same cell, with the second synchroniser stage holding D low and DN high until the flops have loaded. CODE and DB are therefore loaded at each rising edge of CLK, and a code change reaches D one edge later. The flow gives at most 34.5 ps at the slow corner (bit 5, D rising, DN first) and 12.3 ps at the fast corner (`make flow` at commit c9a857e). Cells of equal depth still differ in their rise and fall delays, about 20 ps from the output buffer alone, which is why the difference does not fall to zero.

A planted extra buffer on DN was not caught by dn_skew_cover (32.7 ps), because synthesis rebuilt the path to the same depth. The planted fault seq_dn_inverter instead derives DN from D, which the flow times at 46.3 ps.
