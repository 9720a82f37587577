# Model linearity

This file and doc/im3_vs_level.png are written by `make linearity` (benches/model/linearity.py). The model runs at commit f4a28a2 with the parameters that the model bench wrote to build/signoff/linearity/spec/model/tt/model_parameters.txt in the run `signoff sim signoff/tumbler_quad.toml model --corner tt --out build/signoff/linearity`, whose transistor block runs hold the extracted mixer_core and the schematics of the other cells. Two tones at 2.4430 and 2.4435 GHz against the 2.44 GHz LO give fundamentals at 3.0 and 3.5 MHz and IM3 products at 2.5 and 4.0 MHz. The level is that of each tone in dBm of the differential voltage at rf_p and rf_n across 100 Ohm. The output is the differential IF in dBV of its peak, the lower fundamental and the higher product.

| Tone (dBm) | Fundamental (dBV) | IM3 (dBV) | IM3 (dBc) | Gain (dB) | IIP3 from this level (dBm) | In the fit |
|---|---|---|---|---|---|---|
| -60 | -40.19 | -155.38 | -115.18 | 26.80 | -2.41 | yes |
| -55 | -35.19 | -140.38 | -105.18 | 26.80 | -2.41 | yes |
| -50 | -30.19 | -125.38 | -95.18 | 26.80 | -2.41 | yes |
| -45 | -25.19 | -110.37 | -85.18 | 26.80 | -2.41 | yes |
| -40 | -20.19 | -95.37 | -75.18 | 26.80 | -2.41 | yes |
| -35 | -15.18 | -80.34 | -65.16 | 26.81 | -2.42 | yes |
| -30 | -10.15 | -65.27 | -55.12 | 26.84 | -2.44 | yes |
| -25 | -6.36 | -27.18 | -20.82 | 25.63 | -14.59 | no |
| -20 | -5.11 | -18.01 | -12.90 | 21.88 | -13.55 | no |

Levels whose gain lies within 0.1 dB of the lowest level's are taken as below compression. Lines of slope 1 and 3 fitted to them cross at an IIP3 of -2.41 dBm. Fitted freely, their slopes are 1.001 and 3.003.

![IM3 and fundamental against tone level](im3_vs_level.png)

In the plot the fundamental is blue and the IM3 product red, against the tone level in dBm, in dBV. The dashed lines are the fitted lines of slope 1 and 3.
