# int1 input-referred noise of the folded OTA

The int1 bench's .noise run gave 97.5 uV at tt (thermal 38.1 uV, flicker 89.7 uV, 1 Hz to 50 kHz) and 89.7 uV at slow (schematic), against 28 uV. The fold sources (200u/4u at 20 uA, 4 kohm degeneration), the CMFB share beside them and the tails (80u/4u, 4 kohm) inject their current noise straight into the outputs, where it is divided only by Gm1 of 20 uS. The 80 to 100 mV of degeneration that the window allows cuts each device's noise by only about three times. Flicker dominates, so the fold sources, CMFB share and tails need far more area (the review's estimate is about 25 times a first guess) and more degeneration than the 1.08 V window leaves at 105 C. This is not closed.
