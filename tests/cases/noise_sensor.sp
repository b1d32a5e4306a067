* the bench sensor's electrodes behind 1 kohm switches, its mass driven with a 1 Mohm resistor's noise
.temp 27
Vs s 0 DC 0 AC 1
Rs1 s e1 1k
Rs2 0 e2 1k
Rs3 s e3 1k
Rs4 0 e4 1k
Rn n 0 1meg
Emass drive 0 n 0 1
Rdrive drive pm 100
xs e1 e2 e3 e4 pm 0 sensor dc=0
