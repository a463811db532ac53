Design failures
===============

Each note gives what failed, why, and what was done. Figures are from the schematic at tt unless a corner is named.

ST on its g3 plateau
--------------------

The first ST was 80 um at 0.2 to 0.62 mA. Its g3 was flat there (69 to 78 mA/V3), because in this kit's PSP model g3 of an sg13_lv NMOS rises only up to about 0.6 uA/um and then stays level. The eight codes moved IIP3 by less than 1 dB. We doubled ST to 160 um and moved its current down to 50 to 190 uA (K = 10, DAC base 5 and LSB 2 units), which raised IIP3 at the best code from 1.0 to 2.9 dBm (signoff sim twotone, tt). The codes still span the knee of g3 rather than its rising flank, and the code sweep at tt moves IIP3 by only 0.5 dB (2.6 to 3.1 dBm in a scratch sweep of the twotone deck at a 2 ps step, which the project does not keep). This stays open for the trim work.

MGTR gain of 2 dB
-----------------

With ST off the LNA reached +0.8 dBm and with ST on +2.9 dBm at tt, far from the 8 dB stretch row. Across codes, coil values and cascode widths (scratch runs of the twotone deck) the output-referred IP3 stayed near 17 dBm, so the third order of the cascode node and the load dominates once MT's is cancelled. This is review finding 6 in numbers. A smaller x node (fewer Mcas fingers) detunes the tank and cuts gain, so it was not taken. Open.

vcas decoupling
---------------

The bias block's own 4 pF left vcas at about 16 ohm at 2.44 GHz. Mcas's 1 pF of gate capacitance took RF current through it, which cost 1.2 dB of gain and 1.6 dB of IIP3 against a run with 1 nF on vcas (scratch runs of the twotone deck at code 2). A 20 pF MIM capacitor from vcas to vss in the top level fixed it.

Load tank tuned low
-------------------

With Ld at 3 nH and a 0.5 pF tank capacitor the gain peaked at 2.35 GHz, because Mcas's 800 um drain adds more capacitance than estimated. The fixed tank capacitor was removed and Ld raised to 4.1 nH, with C2 at 1.9 pF to set S21 near 14 dB. The peak is now at 2.42 GHz.

Headroom at 1.08 V
------------------

At ss_cold and ss_hot the vcas generator's 4 uA source falls into triode, vcas sits only 0.11 V under vdd, and MT keeps 111 mV of Vds - Vdsat where 4kT/q + 50 mV is 137 mV (``make headroom CORNER=ss_cold``). Mcas's Vgs at 5 mA and -20 C with its source at 0.4 V leaves no room for both aims. Every row still holds at those corners. Open.

DAC span from a g3 ratio
------------------------

``make sizing`` looked for the ST current at which g3_ST over abs(g3_MT) equals its value at the tt optimum (4.8), at every corner. The ratio is out of reach at ss_cold, ss_hot and ff_hot, because the optimum sits far above plain g3 balance (g_OB and the cascode node add their own third order). The DAC span therefore comes from the tt two-tone optimum only, and its corner spread waits for the Volterra model.

Noise bench read one code
-------------------------

The first noise bench selected the plot noise1 after each analysis, which stays the code 0 spectrum, so it printed code 0's NF eight times. It now destroys the noise plots after each code. Code 0 has the highest NF, so the worst figures did not change.
