# DAC sink with too much output conductance

The first DAC used a plain cascoded NMOS sink (4u/4u bottom fingers and 4u/2u cascode fingers) under the steering switches. With the outputs held at 0.65 V at tt, the OUT1P conductance with the sink steered to it was 42 nS and rose to 100 nS at 0.56 V, against a differential limit of 2 nS. The lv NMOS has an Early voltage of only about 4.5 V even at 4 um, and the cascode's gm r_o of about 100 was not enough. Longer bottom devices gave only a factor of 1.6. This was seen in a DC sweep of each output in a development deck.

The fix is a gain-boosted cascode for each sink. An NMOS common-source stage senses the bottom device's drain and drives the cascode gate, with a cascoded PMOS load of one finger. OUT1P now shows 2.8 nS with the sink on and 1.3 nS with it off. The differential figure is (g_P + g_N)/4 = 1.0 nS for the first integrator and 0.13 nS for the second.
