* GIBAT bench fixture: source, DC blocks, mixer load, pin feeds
* source halves at 290 K: NF refers to the standard source
Rsp  ep  sp  50 temp=16.85
Rsn  en  sn  50 temp=16.85
Rref en  0   1G noisy=0    ; floating drive, noiseless reference
Cbp  sp  inp 100n         ; bench DC blocks
Cbn  sn  inn 100n
Rload outp outn 200        ; mixer model
Cload outp outn 150f
Rprng prng rng 1k          ; pin source resistance
Rpg3  pg3  g3  1k
Rpg2  pg2  g2  1k
Rpg1  pg1  g1  1k
Rpg0  pg0  g0  1k
Rpb2  pb2  b2  1k
Rpb1  pb1  b1  1k
Rpb0  pb0  b0  1k
Rpen  pen  ena 1k          ; enable (node en is the source's)
* mode pins: benches/modes.inc drives them, or the bench itself
xdut inp inn outp outn rng g3 g2 g1 g0 b2 b1 b0 ena vdd 0 gibat
