* D-to-DN arrival difference of the routed sequencer

* largest difference that seq_flow prints
* d_dn_skew_ps of make flow at commit c9a857e, with D and DN from flops of their own (34.5 ps
* at the slow Liberty corner, bit 5 with D rising and DN falling, DN first), rounded up to the
* next ps. A deck applies it to DN, late or early, where it drives D and DN from sources. The
* seq_flow bench reads this line and prints dn_skew_cover_ps, its margin over the flow's figure.
.param dn_skew=35p
