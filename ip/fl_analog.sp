* fl_analog: analog core of fulcrum-ladder

* The supply is split per block (VDD_OPAMP, VDD_BIAS, VDD_DRV) so that testbenches can read each
* block's current; the three are one VDD pin of the macro. VDD_DRV feeds fl_rail, whose filtered
* output VDRV supplies the drivers and the terminator's gate.
.subckt fl_analog VIN VCM VOUT D0 D1 D2 D3 D4 D5 D6 D7 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 CLAMP PD
+ VDD_OPAMP VDD_BIAS VDD_DRV VSS

Xladder VIN IOUT VOUT L0 L1 L2 L3 L4 L5 L6 L7 LT VSS fl_ladder
Xswitches L0 L1 L2 L3 L4 L5 L6 L7 LT S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7
+ IOUT VCM VDRV VSS fl_switches
Xdrivers D0 D1 D2 D3 D4 D5 D6 D7 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7
+ S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDRV VSS fl_drivers
Xrail VDD_DRV VDRV VSS fl_rail
Xopamp VCM IOUT VOUT IB PD CLAMP VDD_OPAMP VSS fl_opamp
Xbias PD IB VDD_BIAS VSS fl_bias
Xclamp VOUT VCM CLAMP VSS fl_clamp

* estimated wire loads between blocks
* IOUT runs from nine switch drains to the op-amp gate, about 150 um.
Cwiout IOUT VSS 20f
Cwvout VOUT VSS 30f
Cwvin VIN VSS 30f
Cwvcm VCM VSS 40f
Cwib IB VSS 10f

.ends fl_analog
