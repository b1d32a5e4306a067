* offset: the whole modulator with a balanced sensor and trim code 0, one mismatch sample a run
* (84 bits: 20 after reset, then the 2 x 32-bit sinc2 window; read by benches/offset_post.py)
.include $ROOT/spice/madrona.spice
.include $ROOT/benches/lib/sensor.spice
.param tb5=0 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.include $ROOT/benches/lib/chip_bench.spice
xs e1 e2 e3 e4 pm 0 sensor dc=0
.options method=trap reltol=1e-3 klu bypass=1
.control
set num_threads=1
save v(bs)
tran 50n 99.1u
wrdata offset_bs.dat v(bs)
rusage time
.endc
.end
