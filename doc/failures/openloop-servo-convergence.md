# Open-loop bench without an operating point at ss_cold

With the folded op-amp, the openloop bench at ss_cold lost its operating point at one of its levels in about half of the sizing runs: gmin stepping and source stepping both failed, the solver went on from an inconsistent state (OUT at 1.02 V with INN at 0.25 V), and the alive check printed failing figures.

## Cause
A0 of the folded op-amp at ss_cold is 72 to 80 dB. With the servo's error gain of 1000, the loop that Newton must solve at DC had a gain of about 1e7, and neither continuation method held it. Adding a nodeset on OUT at its target did not help.

## Fix
The servo's error gain is 100, still bounded to 0.1 V. OUT still lands within 10 uV of each target, well inside the 1 mV of the alive check, and every level converged without gmin stepping failures at all four corners.
