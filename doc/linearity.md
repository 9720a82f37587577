# Model linearity

This file and doc/im3_vs_level.png are written by `make linearity` (benches/model/linearity.py). The model runs at commit 5d6b7e5 with the parameters that the model bench wrote to build/signoff/linearity/spec/model/tt/model_parameters.txt in the run `signoff sim signoff/tumbler_quad.toml model --corner tt --out build/signoff/linearity`, whose transistor block runs hold the extracted mixer_core and the schematics of the other cells. Two tones at 2.4430 and 2.4435 GHz against the 2.44 GHz LO give fundamentals at 3.0 and 3.5 MHz and IM3 products at 2.5 and 4.0 MHz. The level is that of each tone in dBm of the differential voltage at rf_p and rf_n across 100 Ohm. The output is the differential IF in dBV of its peak, the lower fundamental and the higher product.

| Tone (dBm) | Fundamental (dBV) | IM3 (dBV) | IM3 (dBc) | Gain (dB) | IIP3 from this level (dBm) | In the fit |
|---|---|---|---|---|---|---|
| -60 | -39.99 | -163.46 | -123.47 | 27.00 | 1.73 | yes |
| -55 | -34.99 | -149.13 | -114.14 | 27.00 | 2.07 | yes |
| -50 | -29.99 | -134.32 | -104.32 | 27.00 | 2.16 | yes |
| -45 | -24.99 | -119.26 | -94.26 | 26.99 | 2.13 | yes |
| -40 | -20.00 | -104.24 | -84.25 | 26.99 | 2.12 | yes |
| -35 | -15.00 | -89.24 | -74.24 | 26.99 | 2.12 | yes |
| -30 | -10.01 | -74.25 | -64.24 | 26.98 | 2.12 | yes |
| -25 | -6.32 | -26.66 | -20.35 | 25.67 | -14.83 | no |
| -20 | -5.10 | -17.89 | -12.79 | 21.89 | -13.60 | no |

Levels whose gain lies within 0.1 dB of the lowest level's are taken as below compression. Lines of slope 1 and 3 fitted to them cross at an IIP3 of 2.07 dBm. Fitted freely, their slopes are 1.000 and 2.982.

![IM3 and fundamental against tone level](im3_vs_level.png)

In the plot the fundamental is blue and the IM3 product red, against the tone level in dBm, in dBV. The dashed lines are the fitted lines of slope 1 and 3.
