* D-to-DN arrival difference of the routed sequencer

* largest difference that seq_flow prints
* d_dn_skew_ps of the flow run on fl_seq (49.0 ps at the slow Liberty corner, bit 7 with D falling),
* rounded up to the next ps. A deck applies it to DN, late or early, where it drives D and DN from
* sources.
.param dn_skew=49p
