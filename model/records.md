# Model records (make model-records)

Real-number model (model/ppg_channel_model.sv, Icarus), block figures of each corner's
model_sndr run on the cells as signoff/ppg_adc.toml simulates them, noise seed 1.
Written by make; rerun to renew.

```
typical: Not a sign-off. Schematic of bias, dac, comparator, level_shifter
slow: Not a sign-off. Schematic of bias, dac, comparator, level_shifter
fast: Not a sign-off. Schematic of bias, dac, comparator, level_shifter
typical: sndr_db = 76.540
slow: sndr_db = 76.468
fast: sndr_db = 75.687
worst corner: fast

# model SNDR vs input level, corner fast (block figures of its model_sndr run), tone 2421.875 Hz about 4 uA, 65536 bits, seed 1
level_dbfs,amp_ua,tone_dbfs,sndr_db,model_s,failure
-60,0.0040,-59.999,21.711,51,
-55,0.0071,-55.000,26.888,54,
-50,0.0126,-50.002,29.557,58,
-45,0.0225,-45.003,36.209,57,
-40,0.0400,-40.003,41.330,59,
-35,0.0711,-35.003,47.065,54,
-30,0.1265,-30.003,51.771,50,
-25,0.2249,-25.003,57.332,49,
-20,0.4000,-20.003,62.162,50,
-15,0.7113,-15.003,67.080,53,
-10,1.2649,-10.003,71.792,57,
-5,2.2494,-5.003,76.972,59,
0,4.0000,-0.003,47.366,58,

# model spectrum, corner fast, -6 dBFS at 2421.875 Hz, 262144 bits, Blackman-Harris, dBFS per bin; sndr_db = 74.831, model 226 s

model, corner fast: -6 dBFS tone at 7000.0 Hz, 65536 bits: sndr_db = 75.242, tone_dbfs = -6.031, phase -3.2 deg, model 59 s
```
