# Active-current bench called a working macro dead at ff_hot

The datasheet's run of the iact bench at every corner stopped at ff_hot, where the bench printed its failing figure (idd_ma = 1000) with the note that the macro was not alive. The sign-off run takes iact at tt alone, where the same check passed.

## Cause
The alive check compared the output at one input level, VIN = VCM - 0.2 V, with the ideal full-scale gain. That level carries the op-amp's output offset, which reaches 4.6 mV at ff_hot (the systematic offset times the noise gain at full scale), and this read as a gain error of 0.18 dB against the 0.1 dB window.

## Fix
The bench keeps the current's averaging window (8 to 10 us at VIN = VCM - 0.2 V), then steps VIN to VCM + 0.2 V and checks the full-scale gain on the swing between the two levels, where the offset cancels. The gain error is then 0.0007 dB at tt and -0.017 dB at ff_hot, and active_current at tt is unchanged (0.263 mA).
