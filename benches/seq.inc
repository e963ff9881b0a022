* fl_seq in a deck through d_cosim and Icarus

* Stop at once when the build is missing
* ngspice hangs rather than stops when d_cosim cannot open the .vvp file, so the
* stamp that the build writes beside it is included first.
.include "$ROOT/build/rtl/fl_seq.vvp.inc"

* Sample the logic inputs at vdd/2
.model fl_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Aseq_in [clk pd code0 code1 code2 code3 code4 code5 code6 code7 wake0 wake1 wake2 wake3 db]
+ [seq_clk seq_pd seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5 seq_code6 seq_code7
+ seq_wake0 seq_wake1 seq_wake2 seq_wake3 seq_db] fl_seq_adc

* Run the sequencer in Icarus
* The shim maps the first node of each list to the vector's most significant bit,
* so the lists run from in[14] down to in[0] and from out[16] down to out[0].
* Icarus runs only in a transient, and only once a process. An op or dc analysis
* leaves every output at 0 V (clamp off), and a second analysis of any kind,
* including an op ahead of the tran, finds the run spent and hangs. A deck that
* includes this file therefore runs exactly one tran.
* The outputs also start at 0 V in the tran's operating point, and clamp rises
* about 0.2 ns later, once pd (which must be high at time zero) resets the logic.
.model fl_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fl_seq.vvp"] delay=100p
Aseq [seq_db seq_wake3 seq_wake2 seq_wake1 seq_wake0 seq_code7 seq_code6 seq_code5 seq_code4
+ seq_code3 seq_code2 seq_code1 seq_code0 seq_pd seq_clk]
+ [seq_clamp seq_dn7 seq_dn6 seq_dn5 seq_dn4 seq_dn3 seq_dn2 seq_dn1 seq_dn0
+ seq_d7 seq_d6 seq_d5 seq_d4 seq_d3 seq_d2 seq_d1 seq_d0] fl_seq_vvp

* Drive the outputs back to analog levels
.model fl_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
Aseq_out [seq_d0 seq_d1 seq_d2 seq_d3 seq_d4 seq_d5 seq_d6 seq_d7
+ seq_dn0 seq_dn1 seq_dn2 seq_dn3 seq_dn4 seq_dn5 seq_dn6 seq_dn7 seq_clamp]
+ [seq_ad0 seq_ad1 seq_ad2 seq_ad3 seq_ad4 seq_ad5 seq_ad6 seq_ad7
+ seq_adn0 seq_adn1 seq_adn2 seq_adn3 seq_adn4 seq_adn5 seq_adn6 seq_adn7 seq_aclamp] fl_seq_dac
Rseq_d0 seq_ad0 d0 1k
Rseq_d1 seq_ad1 d1 1k
Rseq_d2 seq_ad2 d2 1k
Rseq_d3 seq_ad3 d3 1k
Rseq_d4 seq_ad4 d4 1k
Rseq_d5 seq_ad5 d5 1k
Rseq_d6 seq_ad6 d6 1k
Rseq_d7 seq_ad7 d7 1k
Rseq_dn0 seq_adn0 dn0 1k
Rseq_dn1 seq_adn1 dn1 1k
Rseq_dn2 seq_adn2 dn2 1k
Rseq_dn3 seq_adn3 dn3 1k
Rseq_dn4 seq_adn4 dn4 1k
Rseq_dn5 seq_adn5 dn5 1k
Rseq_dn6 seq_adn6 dn6 1k
Rseq_dn7 seq_adn7 dn7 1k
Rseq_clamp seq_aclamp clamp 1k
