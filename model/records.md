# Model records (make model-records)

Real-number model (model/ppg_channel_model.sv, Verilator), block figures of each corner's
model_sndr run on the cells as signoff/ppg_adc.toml simulates them, noise seed 1.
Written by make; rerun to renew.

```
typical: Not a sign-off. Schematic of bias, dac, comparator, level_shifter
slow: Not a sign-off. Schematic of bias, dac, comparator, level_shifter
fast: Not a sign-off. Schematic of bias, dac, comparator, level_shifter
typical: sndr_db = 75.917
slow: sndr_db = 75.838
fast: sndr_db = 75.301
worst corner: fast

# model SNDR vs input level, corner fast (block figures of its model_sndr run), tone 2421.875 Hz about 4 uA, 65536 bits, seed 1
level_dbfs,amp_ua,tone_dbfs,sndr_db,model_s,failure
-60,0.0040,-59.998,21.433,24,
-55,0.0071,-55.002,26.137,23,
-50,0.0126,-50.002,29.386,25,
-45,0.0225,-45.003,35.931,21,
-40,0.0400,-40.003,40.900,21,
-35,0.0711,-35.003,46.145,18,
-30,0.1265,-30.003,51.374,21,
-25,0.2249,-25.003,56.831,23,
-20,0.4000,-20.003,61.764,20,
-15,0.7113,-15.003,66.581,23,
-10,1.2649,-10.003,71.817,21,
-5,2.2494,-5.003,76.451,23,
0,4.0000,-0.003,47.441,20,

# model spectrum, corner fast, -6 dBFS at 2421.875 Hz, 262144 bits, Blackman-Harris, dBFS per bin; sndr_db = 74.471, model 21 s

model, corner fast: -6 dBFS tone at 7000.0 Hz, 65536 bits: sndr_db = 74.700, tone_dbfs = -6.031, phase -3.2 deg, model 19 s
```
