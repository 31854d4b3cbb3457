* dac_drive.inc: D and DB for the DAC benches (dac_char, dac_isi): the pattern that their
* measurements (dac_measure.inc) read, its windows and its times, from two sg13_hv inverters.
* The pattern: four transitions, a run of toggles every clock, then pulses of D of 1, 2, 3, 5 and 8
* clocks (195.3125 ns), each after 4 clocks off.
* D, DB drivers: sg13_hv inverters, inputs with 1 ns edges
VIN din 0 PWL(0.0000n 0 790.6250n 0 791.6250n {vdd} 1181.2500n {vdd} 1182.2500n 0 1767.1875n 0 1768.1875n {vdd} 2157.8125n {vdd} 2158.8125n 0 2353.1250n 0 2354.1250n {vdd} 2548.4375n {vdd} 2549.4375n 0 2743.7500n 0 2744.7500n {vdd} 2939.0625n {vdd} 2940.0625n 0 3329.6875n 0 3330.6875n {vdd} 3990.6250n {vdd} 3991.6250n 0 4185.9375n 0 4186.9375n {vdd} 4967.1875n {vdd} 4968.1875n 0 5357.8125n 0 5358.8125n {vdd} 6139.0625n {vdd} 6140.0625n 0 6725.0000n 0 6726.0000n {vdd} 7506.2500n {vdd} 7507.2500n 0 8482.8125n 0 8483.8125n {vdd} 9264.0625n {vdd} 9265.0625n 0 10826.5625n 0 10827.5625n {vdd})
VINB dinb 0 PWL(0.0000n {vdd} 790.6250n {vdd} 791.6250n 0 1181.2500n 0 1182.2500n {vdd} 1767.1875n {vdd} 1768.1875n 0 2157.8125n 0 2158.8125n {vdd} 2353.1250n {vdd} 2354.1250n 0 2548.4375n 0 2549.4375n {vdd} 2743.7500n {vdd} 2744.7500n 0 2939.0625n 0 2940.0625n {vdd} 3329.6875n {vdd} 3330.6875n 0 3990.6250n 0 3991.6250n {vdd} 4185.9375n {vdd} 4186.9375n 0 4967.1875n 0 4968.1875n {vdd} 5357.8125n {vdd} 5358.8125n 0 6139.0625n 0 6140.0625n {vdd} 6725.0000n {vdd} 6726.0000n 0 7506.2500n 0 7507.2500n {vdd} 8482.8125n {vdd} 8483.8125n 0 9264.0625n 0 9265.0625n {vdd} 10826.5625n {vdd} 10827.5625n 0)
XIN1 d din 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIP1 d din vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIN2 db dinb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIP2 db dinb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wire from the latch (~50 um)
XCD d 0 cparasitic c=5f
XCDB db 0 cparasitic c=5f
