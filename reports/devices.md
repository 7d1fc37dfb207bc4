# Device tables

Made by `etch-sigma devices --scope scopes/full.toml` on commit 91308fa. Idsat, the constant-current Vth (Id = 100 nA W/L) and Cgg are read at |VGS| = |VDS| = VDD and the corner's temperature from each device's tables in build/devices. sigma(Vth) and sigma(Idsat) come from 2,000 instances under the kit's mismatch models at |VDS| = VDD. PMOS values are magnitudes.

| Device | Corner | Idsat (uA) | Vth (V) | Cgg (fF) | sigma(Vth) (mV) | sigma(Idsat) (%) |
|---|---|---|---|---|---|---|
| nfet_01v8_w0.42_l0.15 | tt | 185.4 | 0.6075 | 0.3584 | 57.08 | 7.74 |
| nfet_01v8_w0.42_l0.15 | ss | 99.63 | 0.6224 | 0.3546 | 57.23 | 10.4 |
| nfet_01v8_w0.42_l0.15 | ff | 295 | 0.6027 | 0.3606 | 56.86 | 5.95 |
| nfet_01v8_w0.65_l0.15 | tt | 296.2 | 0.598 | 0.5557 | 32.84 | 4.27 |
| nfet_01v8_w0.65_l0.15 | ss | 172.9 | 0.5809 | 0.5496 | 32.93 | 5.67 |
| nfet_01v8_w0.65_l0.15 | ff | 457.4 | 0.6042 | 0.5591 | 32.73 | 3.23 |
| pfet_01v8_hvt_w0.42_l0.15 | tt | 55.44 | 0.7825 | 0.4187 | 19.62 | 3.59 |
| pfet_01v8_hvt_w0.42_l0.15 | ss | 30.55 | 0.772 | 0.4128 | 19.74 | 4.56 |
| pfet_01v8_hvt_w0.42_l0.15 | ff | 81.43 | 0.7855 | 0.4223 | 19.58 | 3.01 |
| pfet_01v8_hvt_w0.55_l0.15 | tt | 72.1 | 0.7614 | 0.5496 | 17.06 | 3.04 |
| pfet_01v8_hvt_w0.55_l0.15 | ss | 42.44 | 0.7122 | 0.5432 | 16.99 | 3.37 |
| pfet_01v8_hvt_w0.55_l0.15 | ff | 107.9 | 0.7798 | 0.5539 | 17.09 | 2.72 |
| pfet_01v8_hvt_w0.64_l0.15 | tt | 85.21 | 0.7588 | 0.6398 | 15.81 | 2.81 |
| pfet_01v8_hvt_w0.64_l0.15 | ss | 51.84 | 0.7104 | 0.632 | 15.8 | 3.21 |
| pfet_01v8_hvt_w0.64_l0.15 | ff | 121.5 | 0.7781 | 0.6452 | 15.82 | 2.48 |
| pfet_01v8_hvt_w1_l0.15 | tt | 133.7 | 0.7695 | 1 | 12.71 | 2.28 |
| pfet_01v8_hvt_w1_l0.15 | ss | 84.93 | 0.7176 | 0.9868 | 12.73 | 2.73 |
| pfet_01v8_hvt_w1_l0.15 | ff | 164 | 0.7833 | 1.01 | 12.66 | 1.83 |
| special_nfet_01v8_w0.36_l0.15 | tt | 184 | 0.5758 | 0.3078 | 32.77 | 3.15 |
| special_nfet_01v8_w0.36_l0.15 | ss | 83.58 | 0.6631 | 0.2964 | 34.35 | 4.71 |
| special_nfet_01v8_w0.36_l0.15 | ff | 301.7 | 0.5013 | 0.3151 | 32.49 | 2.38 |
