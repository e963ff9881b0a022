# Sequencer flow stopped at the power grid

The first run of fl_seq through the stock OpenROAD flow of ihp-sg13g2 stopped in the floorplan with PDN-0185. The sequencer needs only a core of about 41 um x 41 um.

## Cause
The platform's grid script places its TopMetal stripes at a pitch of 75.6 um, which is wider than the whole core, so the grid generator could place no stripe inside it.

## Fix
flow/pdn.tcl replaces the platform's script through PDN_TCL. It keeps the TopMetal1 and TopMetal2 ring around the core, runs Metal1 along the rows, and places TopMetal stripes at a pitch of 15 um. The flow then routes with no violation (seq_flow.drc_violations = 0).
