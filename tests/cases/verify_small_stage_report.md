<!-- recorded by tests/test_verify.py (RECORD_VERIFY=1 pytest -k forty_samples): the report of aal verify ota5t --corners tt --mc 40 --seed 11 on the eight-finger stage, its folder written as FOLDER -->
# aal verify ota5t

Netlist: `FOLDER/ota5t.spice`. Prediction: `FOLDER/prediction.json`.
Monte Carlo: 40 samples at each corner on the kit's `_mm` section of the corner, seed 11 (sample k at the n-th named corner takes seed 11 + 1000 n + k).

| Figure | Corner | Predicted | Simulated | Error | Tolerance | Within |
|---|---|---|---|---|---|---|
| gain (dB) | tt | 40 | 46.5 | -6.50 dB | 2 dB | no |
| ugf (MHz) | tt | 5 | 11.26 | -55.6 % | 20 % | no |
| offset sigma (mV) | tt | 3 | 1.292 | +132.3 % (+/- 11 % one standard error) | 30 % | no |

Worst against its tolerance: offset sigma (mV) at tt, error +132.3 % against 30 %.

Offset mean, predicted systematic against simulated mean of the samples (information):

| Corner | Predicted (mV) | Simulated (mV) | Seeds |
|---|---|---|---|
| tt | 0.000 | 0.707 | 11 to 50 |

Operating point, predicted against simulated (information):

| Corner | Quantity | Predicted | Simulated |
|---|---|---|---|
| tt | v(tail) (V) | 1.4000 | 1.5980 |
| tt | v(mir) (V) | 0.7300 | 0.7271 |
| tt | v(out) (V) | 0.5500 | 0.5508 |
| tt | m1 gm (uS) at VGS 0.800 V, VDS 0.800 V | 100.00 | 147.41 |
| tt | m2 gm (uS) at VGS 0.800 V, VDS 0.800 V | 100.00 | 146.55 |
| tt | m3 gm (uS) at VGS 0.800 V, VDS 0.800 V | 100.00 | 98.71 |
| tt | m4 gm (uS) at VGS 0.800 V, VDS 0.800 V | 100.00 | 98.12 |
| tt | m5 gm (uS) at VGS 0.800 V, VDS 0.800 V | 100.00 | 193.50 |
