* sine: the whole modulator reading a 500 Hz sine of 0.25 pF amplitude (dC), trim code 0.
* 1200 bits after reset; the sine crosses zero rising at 666 us, so the fitted record (bits 100..1199,
* 116..1216 us) runs from -0.99 to +0.99 of the amplitude: half a period, both signs of the input.
* Supply current is taken from the same run.
* Read by benches/sine_post.py (sinc3 / 25 words, least-squares sine fit, mean VDD current).
.include $ROOT/spice/madrona.spice
.include $ROOT/benches/lib/sensor.spice
.param tb5=0 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.include $ROOT/benches/lib/chip_bench.spice
xs e1 e2 e3 e4 pm 0 sensor_sine amp=0.25p freq=500 tph=666u
* no klu here: with the sensor's behavioural and controlled sources KLU takes ~2 ns steps and runs
* more than 8x slower, while the default solver costs ~1.5x the static sensor
.options method=trap reltol=1e-3 bypass=1
.control
set num_threads=1
save v(bs) i(vdd) v(xdut.xint1.ca) v(xdut.xint1.cb) v(xdut.out2p) v(xdut.out2n)
tran 50n 1215.1u
wrdata sine_bs.dat v(bs)
wrdata sine_idd.dat i(vdd)
wrdata sine_nodes.dat v(xdut.xint1.ca) v(xdut.xint1.cb) v(xdut.out2p) v(xdut.out2n)
rusage time
.endc
.end
