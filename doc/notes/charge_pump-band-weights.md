# charge_pump: loop gain grows fourfold from band 0 to band 7

The fit at tt (`make model/fits/tt_25C_1v80.fit`, run folder `build/fit/tt_25C_1v80`) gives `beta = K_D I / (Cs + Cp)` from 0.103 in band 0 to 0.412 in band 7 at the fast end of the control range. Bands 3 to 7 lie above 0.27, where the sampled first-order loop's bandwidth passes a twentieth of the reference, and the model's `bw_ratio_max` is 0.087 in band 7 at 0.425 V. The fit stopped at its lock window record, so the model read a copy of it with a lock window line added, which the bandwidth does not use.

| band | K_D at mid-range, ns/V | pump current at mid-range (up, dn), uA | beta at 0.425 V and 0.900 V |
|---|---|---|---|
| 0 | 10.5 | 51.7, 49.6 | 0.103, 0.114 |
| 1 | 17.2 | 48.7, 46.7 | 0.176, 0.177 |
| 2 | 24.1 | 45.7, 43.8 | 0.240, 0.232 |
| 3 | 30.9 | 42.6, 40.9 | 0.297, 0.282 |
| 4 | 37.5 | 39.6, 38.0 | 0.337, 0.316 |
| 5 | 44.7 | 36.5, 35.0 | 0.370, 0.346 |
| 6 | 52.3 | 33.5, 32.1 | 0.394, 0.366 |
| 7 | 59.7 | 30.4, 29.2 | 0.412, 0.378 |

The other corners show the same growth: `beta` runs from 0.071 to 0.401 at ss 125 C (`bw_ratio_max` 0.084) and from 0.135 to 0.550 at ss -40 C (`bw_ratio_max` 0.134, band 7 at 0.300 V), in `build/fit/ss_125C_1v71` and `build/fit/ss_m40C_1v71`.

`K_D` grows with the band's load capacitance, almost in proportion to it, while the band-weighted legs take the pump current down by only 40% over the eight bands. The current must instead fall as `1 / K_D`, to about a sixth of band 0's in band 7, for `beta` to stay near one value in every band. With `Cs + Cp` of 4.55 pF, a `beta` of 0.22 needs about 95 uA in band 0 and 17 uA in band 7 at tt.
