# Model records (make model-records)

Real-number model (model/ppg_channel_model.sv, Icarus), block figures of each corner's
model_sndr run on the cells as signoff/ppg_adc.toml simulates them (the COA extracted), noise
seed 1. Written by make; rerun to renew.

```
typical: sndr_db = 76.335
slow: sndr_db = 76.134
fast: sndr_db = 75.971
worst corner: fast

# model SNDR vs input level, corner fast (block figures of its model_sndr run), tone 2421.875 Hz about 4 uA, 65536 bits, seed 1
level_dbfs,amp_ua,tone_dbfs,sndr_db,model_s,failure
-60,0.0040,-60.001,21.775,41,
-55,0.0071,-55.001,26.287,38,
-50,0.0126,-50.002,29.807,40,
-45,0.0225,-45.003,35.979,40,
-40,0.0400,-40.003,41.391,42,
-35,0.0711,-35.003,46.856,45,
-30,0.1265,-30.003,51.722,44,
-25,0.2249,-25.003,56.501,39,
-20,0.4000,-20.003,61.722,36,
-15,0.7113,-15.003,67.114,37,
-10,1.2649,-10.003,72.074,39,
-5,2.2494,-5.003,77.353,36,
0,4.0000,-0.003,47.460,39,

# model spectrum, corner fast, -6 dBFS at 2421.875 Hz, 262144 bits, Blackman-Harris, dBFS per bin; sndr_db = 74.803, model 148 s

model, corner fast: -6 dBFS tone at 7000.0 Hz, 65536 bits: sndr_db = 75.455, tone_dbfs = -6.031, phase -3.2 deg, model 41 s
```
