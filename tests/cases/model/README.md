# Canned block-deck logs for the model

`make_cases.py` types out every file here. The logs hold the measures
that the model reads from each block deck, with values chosen so that
the parameters are known exactly.

| File | Content |
|---|---|
| weights.log | single steps of 1.5 mV times 2^k for bits 0 to 6, boundary steps of 1.6, 1.4 and 1.5 mV for bits 7 to 9, six nulls of gain 0.85, offset -0.2 mV, t2 = 0.001 per V and t3 = 0.003 per V^2, and 780 fF a plate |
| weights_swapped.log | the same with bit 3 stepping up instead of down |
| sampler_held.txt | 64 held samples of a 0.8 V sine at 2.408 MHz, held gain 0.5, a2 = 2e-4, a3 = -3e-3, a4 = 5e-4 and a5 = 1.5e-3, each taken 0.412 ns after its nominal instant |
| sampler_clock.txt | trk at mid-rail 0.1 ns after the nominal instant, so an aperture of 0.312 ns |
| sampler.log | a log with no figure that the model reads |
| comparator.log | an offset of 0.45 mV |
| comparator_noise.log | 0.25 mV rms of noise |
