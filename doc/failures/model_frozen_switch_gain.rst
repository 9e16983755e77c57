Model gain from the frozen switches
===================================

The first cut of the model took each channel's conversion gain as 2/pi times the response of the
frozen-switch run at the tone, averaged over the four LO states. Against the chain bench's gain in
the same model runs (extracted lo_core) it read 0.36 dB low at tt, 0.41 dB at ss_cold and 0.28 dB
at ff_hot, inside the 0.5 dB of model_agreement but with about 0.1 dB to spare.

Cause
-----
2/pi is the fundamental of a square conductance that switches each pair on for exactly half a
period. The switches sit at the amplifiers' input common mode of about 0.55 V, so a pair only
reaches 5% of its full conductance with 1.28 to 1.37 V on its gate, and the finite gate edges cut
each pair's conduction to 47 to 48% of the period. While one mixer changes over, the other takes
the whole RF current, and the conversion gain rises above the square-wave figure.

Fix
---
The model now works out each channel's conversion from the gate waveforms of the lo bench and the
switch-pair conductance against gate voltage (a sweep in the frozen-switch deck), with the
amplifier's input impedance and transimpedance at the tone (doc/model.rst, model/fit.py). It agrees
with the chain to 0.045, 0.084 and 0.021 dB at tt, ss_cold and ff_hot.

The first comparison was made with the decks run by hand, without signoff's ngspice start-up file,
and showed the model up to 0.95 dB low at ss_cold. Without ``ngbehavior=hsa`` the kit's models gave
a switch conductance 13% lower at ss_cold. The model's decks now only run under signoff.
