* GIBAT bench fixture: what every bench puts around the channel.
* - Source: 100 ohm differential, the two 50 ohm halves held at 290 K (16.85 C) so
*   that noise figure refers to the standard source at every corner. The EMF is a
*   floating source 'vs' between ep and en (each deck defines it); en is referenced
*   to ground through a noiseless 1 Gohm, so the drive is purely differential.
* - Bench DC blocks (100 nF): the pins sit at vatt through the attenuator.
* - Load: the mixer model, 200 ohm differential in parallel with 150 fF.
* - Pins: each deck's sources prng, pg3..pg0 reach the pins through 1 kohm.
Rsp  ep  sp  50 temp=16.85
Rsn  en  sn  50 temp=16.85
Rref en  0   1G noisy=0
Cbp  sp  inp 100n
Cbn  sn  inn 100n
Rload outp outn 200
Cload outp outn 150f
Rprng prng rng 1k
Rpg3  pg3  g3  1k
Rpg2  pg2  g2  1k
Rpg1  pg1  g1  1k
Rpg0  pg0  g0  1k
xdut inp inn outp outn rng g3 g2 g1 g0 vdd 0 gibat
