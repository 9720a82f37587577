# Model linearity

This file and doc/im3_vs_level.png are written by `make linearity` (benches/model/linearity.py). The model runs at commit f6bf4e5 with the parameters that the model bench wrote to build/signoff/linearity/spec/model/tt/model_parameters.txt in the run `signoff sim signoff/tumbler_quad.toml model --corner tt --out build/signoff/linearity`, whose transistor block runs hold the extracted mixer_core and the schematics of the other cells. Two tones at 2.4430 and 2.4435 GHz against the 2.44 GHz LO give fundamentals at 3.0 and 3.5 MHz and IM3 products at 2.5 and 4.0 MHz. The level is that of each tone in dBm of the differential voltage at rf_p and rf_n across 100 Ohm. The output is the differential IF in dBV of its peak, the lower fundamental and the higher product.

| Tone (dBm) | Fundamental (dBV) | IM3 (dBV) | IM3 (dBc) | Gain (dB) | IIP3 from this level (dBm) | In the fit |
|---|---|---|---|---|---|---|
| -60 | -39.63 | -162.86 | -123.23 | 27.36 | 1.62 | yes |
| -55 | -34.63 | -147.86 | -113.23 | 27.36 | 1.61 | yes |
| -50 | -29.63 | -132.86 | -103.23 | 27.36 | 1.61 | yes |
| -45 | -24.63 | -117.86 | -93.23 | 27.36 | 1.61 | yes |
| -40 | -19.63 | -102.86 | -83.23 | 27.36 | 1.61 | yes |
| -35 | -14.63 | -87.86 | -73.23 | 27.36 | 1.61 | yes |
| -30 | -9.65 | -72.88 | -63.23 | 27.34 | 1.62 | yes |
| -25 | -6.13 | -25.77 | -19.64 | 25.86 | -15.18 | no |
| -20 | -5.00 | -17.69 | -12.69 | 21.99 | -13.65 | no |

Levels whose gain lies within 0.1 dB of the lowest level's are taken as below compression. Lines of slope 1 and 3 fitted to them cross at an IIP3 of 1.62 dBm. Fitted freely, their slopes are 1.000 and 3.000.

![IM3 and fundamental against tone level](im3_vs_level.png)

In the plot the fundamental is blue and the IM3 product red, against the tone level in dBm, in dBV. The dashed lines are the fitted lines of slope 1 and 3.
