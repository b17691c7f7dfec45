| Row | Worst figure over the corners and mismatch, with its limit | Result |
|---|---|---|
| vout | 1.19382 V (at least 1.176, at most 1.224) at slow; 6 values from 1.1938 to 1.1994 | pass |
| nlc_band_low | -34.5913 mV (at least -40, at most -20) at tt; 3 values from -34.591 to -31.451 | pass |
| phase_margin_firing | 9 of 18 runs gave no value: at tt nlcofs_ -0.025 / none | fail |
| model_agreement | there is no [[bench]] named model yet | fail |

Simulated from the schematic: bias_bm, fb_div; every other block from its extracted layout.
