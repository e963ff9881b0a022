# Ladder fit stopped short at the slow corners

The model's ladder holds eight leg conductances and one arm resistance, fitted so that its nodal solve gives the leg and input currents of the ladder with its switches. At tt the fit settled, but at ss_cold and ss_hot the model bench stopped with `fit_ladder did not converge`, the last step still changing a parameter by 6e-9 and 1.4e-8 of its value after 200 rounds.

## Cause
Each round scales every leg by its current's ratio and the arm by the input current's ratio. The legs share the ladder's nodes, so a correction to one leg moves the others' currents, and the largest step falls only by about a factor of ten every 40 rounds. The fit starts from the nominal 20 kohm ladder. At the ss corners the legs are 8 to 10% below that (the rppd corner and the switches' on-resistance), so it starts farther from its answer and needed more rounds than the first limit allowed.

## Fix
The fit runs up to 5000 rounds, stops once no parameter moves by more than 1e-13 of its value, and fails above 1e-10. With the leg runs of the model bench it stops after 345 rounds at tt, 401 at ss_cold and 416 at ss_hot, in well under a second. tests/test_model.tcl fits a known network with every leg different and gets it back to 1e-9.
