# Sequencer outgrew its core with the dB decoder

With the dB-linear segment decoder added, fl_seq no longer fitted the flow's core of 41 um x 41 um (1,681 um2). Synthesis with ABC's area script gave 2,096 um2 of cells, and global placement stopped with GPL-0301 at 154% utilization.

## Cause
The decoder's table, its rounding shift and the selection against CODE more than tripled the block's cells. With the platform's speed script of ABC, synthesis gives 653 um2 without the decoder and 2,720 um2 with it.

## Fix
flow/config.mk maps with the area script (ABC_AREA = 1), because every path keeps more than 16 ns of slack, and widens the core to 70 um x 70 um in a die of 105 um x 105 um. In `make flow` the routed block then sits at 51% utilization (2,437 um2 after repair), with 16.39 ns of setup slack, 0.147 ns of hold slack and no route violations.
