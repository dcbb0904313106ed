* typed: the fixture line that places the channel
Vx ep 0 0
xdut inp out vdd 0 chan
