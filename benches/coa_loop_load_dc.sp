coa_loop_load_dc: coa_loop's circuit carried by DC continuation from no load to one load (coa_loop_load.py)
* VLD steps from 0 to the load in 16 steps, each DC point starting from the one before; every node's
* voltage at every step is written as ASCII raw (dc.raw), from which coa_loop_load.py takes the loaded
* point's nodesets and checks that N1 and N2 stayed at VCM all the way.
.include $ROOT/benches/coa_loop.inc
.param iload = 0
* the load, rewritten by coa_loop_load.py
.param ltarget = 0
.csparam lt = {ltarget}
.csparam ls = {ltarget/16}
.control
set num_threads=1
dc VLD 0 $&lt $&ls
set filetype=ascii
write dc.raw
.endc
.end
