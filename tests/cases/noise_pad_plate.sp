* sampled charge of a 1 pF pad behind a 1 kohm switch, with 0.9 pF behind 20 ohm
.temp 27
Vs s 0 DC 0 AC 1
Rsw s e1 1k
Vqe1 e1 pad 0
Cpad pad 0 1p
Rs pad plate 20
Cplate plate 0 0.9p
