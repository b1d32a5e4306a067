* offset: the whole modulator with a balanced sensor and trim code 0, one mismatch sample a run
* (72 bits: 8 after reset, then the 2 x 32-bit sinc2 window; read by benches/offset_post.py)
* OTA1's own input offset of the same sample is read from the same run: at the end of a P1, OTA1 is
* closed on itself through the autozero switches, and v(ga) - v(gb) is its offset, held on Ch
.include $ROOT/spice/madrona.spice
.include $ROOT/benches/lib/sensor.spice
.param tb5=0 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.include $ROOT/benches/lib/chip_bench.spice
xs e1 e2 e3 e4 pm 0 sensor dc=0
.options method=trap reltol=2e-3 klu bypass=1
.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
save v(bs) v(xdut.ga) v(xdut.gb)
tran 50n 87.1u
wrdata offset_bs.dat v(bs)
wrdata offset_az.dat v(xdut.ga) v(xdut.gb)
rusage time
.endc
.end
