* stand-in dac_core for the pair bench: ideal capacitors cone and ctwo, near-ideal switches, and
* s1's gate line coupled into each plate by cinj, so that closing s1 pushes the same charge into both
* orders; the test gives cone, ctwo and cinj as parameters

.subckt dac_core top1 top2 bot vref vout sum c1ref c1refb c1gnd c2ref c2refb c2gnd
+ s1 s1b sstar flip flipb vdda vss
c1 top1 bot {cone}
c2 top2 bot {ctwo}
sref1 top1 vref c1ref vss swon
sref2 top2 vref c2ref vss swon
sgnd1 top1 vss c1gnd vss swon
sgnd2 top2 vss c2gnd vss swon
ss1 top1 top2 s1 vss swon
sstar bot vss sstar vss swon
sflip bot sum flip vss swon
sflip1 top1 vout flip vss swon
sflip2 top2 vout flip vss swon
cinj1 s1 top1 {cinj}
cinj2 s1 top2 {cinj}
.model swon sw vt=1.5 vh=0.2 ron=10 roff=1e14
.ends dac_core
