fullswing-padmux switching: break before make over every select change
* typed out by switching_deck.py: change that script, not this deck
.include ../../netlist/padmux8.spice
.options reltol=1e-3 vntol=1e-7 method=gear

* supply ramp and reference
vdd vdd 0 pwl(0 0 10000n {vdd})
iref vdd ibias dc 1u

* channel
xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
cload out 0 5p
rpad0 pad0src pad0 1k
rpad1 pad1src pad1 1k
rpad2 pad2src pad2 1k
rpad3 pad3src pad3 1k
rpad4 pad4src pad4 1k
rpad5 pad5src pad5 1k
rpad6 pad6src pad6 1k
rpad7 pad7src pad7 1k
rs0 s0src s0 1k
rs1 s1src s1 1k
rs2 s2src s2 1k

* pads: each slot sets the selected pad and the others, then changes the code half a slot later
* slots of 300 ns from 12000 ns, code sequence 7 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7, the old pad low on a change up between codes of unlike parity or down between like ones
vpad0 pad0src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 0.3 12600n 0.3
+ 12610n 0.3 12900n 0.3 12910n 3.0 13200n 3.0 13210n 3.0 13500n 3.0
+ 13510n 0.3 13800n 0.3 13810n 0.3 14100n 0.3 14110n 3.0 14400n 3.0
+ 14410n 3.0 14700n 3.0 14710n 0.3 15000n 0.3 15010n 0.3 15300n 0.3
+ 15310n 3.0 15600n 3.0 15610n 3.0 15900n 3.0 15910n 0.3 16200n 0.3
+ 16210n 3.0 16500n 3.0 16510n 3.0 16800n 3.0 16810n 0.3 17100n 0.3
+ 17110n 0.3 17400n 0.3 17410n 3.0 17700n 3.0 17710n 3.0 18000n 3.0
+ 18010n 0.3 18300n 0.3 18310n 0.3 18600n 0.3 18610n 3.0 18900n 3.0
+ 18910n 3.0 19200n 3.0 19210n 0.3 19500n 0.3 19510n 0.3 19800n 0.3
+ 19810n 0.3 20100n 0.3 20110n 3.0 20400n 3.0 20410n 0.3 20700n 0.3
+ 20710n 0.3 21000n 0.3 21010n 3.0 21300n 3.0 21310n 3.0 21600n 3.0
+ 21610n 0.3 21900n 0.3 21910n 0.3 22200n 0.3 22210n 3.0 22500n 3.0
+ 22510n 3.0 22800n 3.0 22810n 3.0 23100n 3.0 23110n 3.0 23400n 3.0
+ 23410n 0.3 23700n 0.3 23710n 0.3 24000n 0.3 24010n 3.0 24300n 3.0
+ 24310n 3.0 24600n 3.0 24610n 0.3 24900n 0.3 24910n 0.3 25200n 0.3
+ 25210n 0.3 25500n 0.3 25510n 3.0 25800n 3.0 25810n 0.3 26100n 0.3
+ 26110n 0.3 26400n 0.3 26410n 3.0 26700n 3.0 26710n 3.0 27000n 3.0
+ 27010n 3.0 27300n 3.0 27310n 3.0 27600n 3.0 27610n 0.3 27900n 0.3
+ 27910n 0.3 28200n 0.3 28210n 0.3 28500n 0.3 28510n 3.0 )
vpad1 pad1src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 3.0 12600n 3.0
+ 12610n 3.0 12900n 3.0 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 3.0 13800n 3.0 13810n 0.3 14100n 0.3 14110n 0.3 14400n 0.3
+ 14410n 3.0 14700n 3.0 14710n 3.0 15000n 3.0 15010n 0.3 15300n 0.3
+ 15310n 0.3 15600n 0.3 15610n 3.0 15900n 3.0 15910n 3.0 16200n 3.0
+ 16210n 3.0 16500n 3.0 16510n 0.3 16800n 0.3 16810n 0.3 17100n 0.3
+ 17110n 3.0 17400n 3.0 17410n 3.0 17700n 3.0 17710n 0.3 18000n 0.3
+ 18010n 0.3 18300n 0.3 18310n 3.0 18600n 3.0 18610n 3.0 18900n 3.0
+ 18910n 0.3 19200n 0.3 19210n 0.3 19500n 0.3 19510n 3.0 19800n 3.0
+ 19810n 0.3 20100n 0.3 20110n 3.0 20400n 3.0 20410n 0.3 20700n 0.3
+ 20710n 0.3 21000n 0.3 21010n 3.0 21300n 3.0 21310n 3.0 21600n 3.0
+ 21610n 0.3 21900n 0.3 21910n 0.3 22200n 0.3 22210n 3.0 22500n 3.0
+ 22510n 3.0 22800n 3.0 22810n 3.0 23100n 3.0 23110n 3.0 23400n 3.0
+ 23410n 0.3 23700n 0.3 23710n 0.3 24000n 0.3 24010n 3.0 24300n 3.0
+ 24310n 3.0 24600n 3.0 24610n 0.3 24900n 0.3 24910n 0.3 25200n 0.3
+ 25210n 0.3 25500n 0.3 25510n 3.0 25800n 3.0 25810n 0.3 26100n 0.3
+ 26110n 0.3 26400n 0.3 26410n 3.0 26700n 3.0 26710n 3.0 27000n 3.0
+ 27010n 3.0 27300n 3.0 27310n 3.0 27600n 3.0 27610n 0.3 27900n 0.3
+ 27910n 0.3 28200n 0.3 28210n 0.3 28500n 0.3 28510n 3.0 )
vpad2 pad2src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 3.0 12600n 3.0
+ 12610n 0.3 12900n 0.3 12910n 0.3 13200n 0.3 13210n 0.3 13500n 0.3
+ 13510n 3.0 13800n 3.0 13810n 0.3 14100n 0.3 14110n 0.3 14400n 0.3
+ 14410n 3.0 14700n 3.0 14710n 3.0 15000n 3.0 15010n 0.3 15300n 0.3
+ 15310n 0.3 15600n 0.3 15610n 3.0 15900n 3.0 15910n 3.0 16200n 3.0
+ 16210n 3.0 16500n 3.0 16510n 3.0 16800n 3.0 16810n 3.0 17100n 3.0
+ 17110n 0.3 17400n 0.3 17410n 3.0 17700n 3.0 17710n 3.0 18000n 3.0
+ 18010n 0.3 18300n 0.3 18310n 0.3 18600n 0.3 18610n 3.0 18900n 3.0
+ 18910n 3.0 19200n 3.0 19210n 0.3 19500n 0.3 19510n 0.3 19800n 0.3
+ 19810n 0.3 20100n 0.3 20110n 0.3 20400n 0.3 20410n 0.3 20700n 0.3
+ 20710n 3.0 21000n 3.0 21010n 3.0 21300n 3.0 21310n 0.3 21600n 0.3
+ 21610n 0.3 21900n 0.3 21910n 3.0 22200n 3.0 22210n 3.0 22500n 3.0
+ 22510n 0.3 22800n 0.3 22810n 3.0 23100n 3.0 23110n 3.0 23400n 3.0
+ 23410n 0.3 23700n 0.3 23710n 0.3 24000n 0.3 24010n 3.0 24300n 3.0
+ 24310n 3.0 24600n 3.0 24610n 0.3 24900n 0.3 24910n 0.3 25200n 0.3
+ 25210n 0.3 25500n 0.3 25510n 3.0 25800n 3.0 25810n 0.3 26100n 0.3
+ 26110n 0.3 26400n 0.3 26410n 3.0 26700n 3.0 26710n 3.0 27000n 3.0
+ 27010n 3.0 27300n 3.0 27310n 3.0 27600n 3.0 27610n 0.3 27900n 0.3
+ 27910n 0.3 28200n 0.3 28210n 0.3 28500n 0.3 28510n 3.0 )
vpad3 pad3src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 3.0 12600n 3.0
+ 12610n 0.3 12900n 0.3 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 3.0 13800n 3.0 13810n 3.0 14100n 3.0 14110n 0.3 14400n 0.3
+ 14410n 3.0 14700n 3.0 14710n 3.0 15000n 3.0 15010n 0.3 15300n 0.3
+ 15310n 0.3 15600n 0.3 15610n 3.0 15900n 3.0 15910n 3.0 16200n 3.0
+ 16210n 3.0 16500n 3.0 16510n 3.0 16800n 3.0 16810n 0.3 17100n 0.3
+ 17110n 0.3 17400n 0.3 17410n 0.3 17700n 0.3 17710n 3.0 18000n 3.0
+ 18010n 0.3 18300n 0.3 18310n 0.3 18600n 0.3 18610n 3.0 18900n 3.0
+ 18910n 3.0 19200n 3.0 19210n 0.3 19500n 0.3 19510n 0.3 19800n 0.3
+ 19810n 0.3 20100n 0.3 20110n 3.0 20400n 3.0 20410n 3.0 20700n 3.0
+ 20710n 0.3 21000n 0.3 21010n 3.0 21300n 3.0 21310n 3.0 21600n 3.0
+ 21610n 0.3 21900n 0.3 21910n 0.3 22200n 0.3 22210n 3.0 22500n 3.0
+ 22510n 3.0 22800n 3.0 22810n 3.0 23100n 3.0 23110n 0.3 23400n 0.3
+ 23410n 0.3 23700n 0.3 23710n 3.0 24000n 3.0 24010n 3.0 24300n 3.0
+ 24310n 0.3 24600n 0.3 24610n 0.3 24900n 0.3 24910n 3.0 25200n 3.0
+ 25210n 0.3 25500n 0.3 25510n 3.0 25800n 3.0 25810n 0.3 26100n 0.3
+ 26110n 0.3 26400n 0.3 26410n 3.0 26700n 3.0 26710n 3.0 27000n 3.0
+ 27010n 3.0 27300n 3.0 27310n 3.0 27600n 3.0 27610n 0.3 27900n 0.3
+ 27910n 0.3 28200n 0.3 28210n 0.3 28500n 0.3 28510n 3.0 )
vpad4 pad4src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 3.0 12600n 3.0
+ 12610n 0.3 12900n 0.3 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 3.0 13800n 3.0 13810n 0.3 14100n 0.3 14110n 0.3 14400n 0.3
+ 14410n 0.3 14700n 0.3 14710n 3.0 15000n 3.0 15010n 0.3 15300n 0.3
+ 15310n 0.3 15600n 0.3 15610n 3.0 15900n 3.0 15910n 3.0 16200n 3.0
+ 16210n 3.0 16500n 3.0 16510n 3.0 16800n 3.0 16810n 0.3 17100n 0.3
+ 17110n 0.3 17400n 0.3 17410n 3.0 17700n 3.0 17710n 3.0 18000n 3.0
+ 18010n 3.0 18300n 3.0 18310n 0.3 18600n 0.3 18610n 3.0 18900n 3.0
+ 18910n 3.0 19200n 3.0 19210n 0.3 19500n 0.3 19510n 0.3 19800n 0.3
+ 19810n 0.3 20100n 0.3 20110n 3.0 20400n 3.0 20410n 0.3 20700n 0.3
+ 20710n 0.3 21000n 0.3 21010n 0.3 21300n 0.3 21310n 3.0 21600n 3.0
+ 21610n 0.3 21900n 0.3 21910n 0.3 22200n 0.3 22210n 3.0 22500n 3.0
+ 22510n 3.0 22800n 3.0 22810n 3.0 23100n 3.0 23110n 3.0 23400n 3.0
+ 23410n 3.0 23700n 3.0 23710n 0.3 24000n 0.3 24010n 3.0 24300n 3.0
+ 24310n 3.0 24600n 3.0 24610n 0.3 24900n 0.3 24910n 0.3 25200n 0.3
+ 25210n 0.3 25500n 0.3 25510n 0.3 25800n 0.3 25810n 0.3 26100n 0.3
+ 26110n 3.0 26400n 3.0 26410n 3.0 26700n 3.0 26710n 0.3 27000n 0.3
+ 27010n 3.0 27300n 3.0 27310n 3.0 27600n 3.0 27610n 0.3 27900n 0.3
+ 27910n 0.3 28200n 0.3 28210n 0.3 28500n 0.3 28510n 3.0 )
vpad5 pad5src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 3.0 12600n 3.0
+ 12610n 0.3 12900n 0.3 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 3.0 13800n 3.0 13810n 0.3 14100n 0.3 14110n 0.3 14400n 0.3
+ 14410n 3.0 14700n 3.0 14710n 3.0 15000n 3.0 15010n 3.0 15300n 3.0
+ 15310n 0.3 15600n 0.3 15610n 3.0 15900n 3.0 15910n 3.0 16200n 3.0
+ 16210n 3.0 16500n 3.0 16510n 3.0 16800n 3.0 16810n 0.3 17100n 0.3
+ 17110n 0.3 17400n 0.3 17410n 3.0 17700n 3.0 17710n 3.0 18000n 3.0
+ 18010n 0.3 18300n 0.3 18310n 0.3 18600n 0.3 18610n 0.3 18900n 0.3
+ 18910n 3.0 19200n 3.0 19210n 0.3 19500n 0.3 19510n 0.3 19800n 0.3
+ 19810n 0.3 20100n 0.3 20110n 3.0 20400n 3.0 20410n 0.3 20700n 0.3
+ 20710n 0.3 21000n 0.3 21010n 3.0 21300n 3.0 21310n 3.0 21600n 3.0
+ 21610n 3.0 21900n 3.0 21910n 0.3 22200n 0.3 22210n 3.0 22500n 3.0
+ 22510n 3.0 22800n 3.0 22810n 3.0 23100n 3.0 23110n 3.0 23400n 3.0
+ 23410n 0.3 23700n 0.3 23710n 0.3 24000n 0.3 24010n 0.3 24300n 0.3
+ 24310n 3.0 24600n 3.0 24610n 0.3 24900n 0.3 24910n 0.3 25200n 0.3
+ 25210n 0.3 25500n 0.3 25510n 3.0 25800n 3.0 25810n 3.0 26100n 3.0
+ 26110n 0.3 26400n 0.3 26410n 3.0 26700n 3.0 26710n 3.0 27000n 3.0
+ 27010n 3.0 27300n 3.0 27310n 0.3 27600n 0.3 27610n 0.3 27900n 0.3
+ 27910n 3.0 28200n 3.0 28210n 0.3 28500n 0.3 28510n 3.0 )
vpad6 pad6src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 3.0 12600n 3.0
+ 12610n 0.3 12900n 0.3 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 3.0 13800n 3.0 13810n 0.3 14100n 0.3 14110n 0.3 14400n 0.3
+ 14410n 3.0 14700n 3.0 14710n 3.0 15000n 3.0 15010n 0.3 15300n 0.3
+ 15310n 0.3 15600n 0.3 15610n 0.3 15900n 0.3 15910n 3.0 16200n 3.0
+ 16210n 3.0 16500n 3.0 16510n 3.0 16800n 3.0 16810n 0.3 17100n 0.3
+ 17110n 0.3 17400n 0.3 17410n 3.0 17700n 3.0 17710n 3.0 18000n 3.0
+ 18010n 0.3 18300n 0.3 18310n 0.3 18600n 0.3 18610n 3.0 18900n 3.0
+ 18910n 3.0 19200n 3.0 19210n 3.0 19500n 3.0 19510n 0.3 19800n 0.3
+ 19810n 0.3 20100n 0.3 20110n 3.0 20400n 3.0 20410n 0.3 20700n 0.3
+ 20710n 0.3 21000n 0.3 21010n 3.0 21300n 3.0 21310n 3.0 21600n 3.0
+ 21610n 0.3 21900n 0.3 21910n 0.3 22200n 0.3 22210n 0.3 22500n 0.3
+ 22510n 3.0 22800n 3.0 22810n 3.0 23100n 3.0 23110n 3.0 23400n 3.0
+ 23410n 0.3 23700n 0.3 23710n 0.3 24000n 0.3 24010n 3.0 24300n 3.0
+ 24310n 3.0 24600n 3.0 24610n 3.0 24900n 3.0 24910n 0.3 25200n 0.3
+ 25210n 0.3 25500n 0.3 25510n 3.0 25800n 3.0 25810n 0.3 26100n 0.3
+ 26110n 0.3 26400n 0.3 26410n 0.3 26700n 0.3 26710n 3.0 27000n 3.0
+ 27010n 3.0 27300n 3.0 27310n 3.0 27600n 3.0 27610n 3.0 27900n 3.0
+ 27910n 0.3 28200n 0.3 28210n 0.3 28500n 0.3 28510n 0.3 )
vpad7 pad7src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 3.0 12600n 3.0
+ 12610n 0.3 12900n 0.3 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 3.0 13800n 3.0 13810n 0.3 14100n 0.3 14110n 0.3 14400n 0.3
+ 14410n 3.0 14700n 3.0 14710n 3.0 15000n 3.0 15010n 0.3 15300n 0.3
+ 15310n 0.3 15600n 0.3 15610n 3.0 15900n 3.0 15910n 3.0 16200n 3.0
+ 16210n 0.3 16500n 0.3 16510n 3.0 16800n 3.0 16810n 0.3 17100n 0.3
+ 17110n 0.3 17400n 0.3 17410n 3.0 17700n 3.0 17710n 3.0 18000n 3.0
+ 18010n 0.3 18300n 0.3 18310n 0.3 18600n 0.3 18610n 3.0 18900n 3.0
+ 18910n 3.0 19200n 3.0 19210n 0.3 19500n 0.3 19510n 0.3 19800n 0.3
+ 19810n 3.0 20100n 3.0 20110n 3.0 20400n 3.0 20410n 0.3 20700n 0.3
+ 20710n 0.3 21000n 0.3 21010n 3.0 21300n 3.0 21310n 3.0 21600n 3.0
+ 21610n 0.3 21900n 0.3 21910n 0.3 22200n 0.3 22210n 3.0 22500n 3.0
+ 22510n 3.0 22800n 3.0 22810n 0.3 23100n 0.3 23110n 3.0 23400n 3.0
+ 23410n 0.3 23700n 0.3 23710n 0.3 24000n 0.3 24010n 3.0 24300n 3.0
+ 24310n 3.0 24600n 3.0 24610n 0.3 24900n 0.3 24910n 0.3 25200n 0.3
+ 25210n 3.0 25500n 3.0 25510n 3.0 25800n 3.0 25810n 0.3 26100n 0.3
+ 26110n 0.3 26400n 0.3 26410n 3.0 26700n 3.0 26710n 3.0 27000n 3.0
+ 27010n 0.3 27300n 0.3 27310n 3.0 27600n 3.0 27610n 0.3 27900n 0.3
+ 27910n 0.3 28200n 0.3 28210n 3.0 28500n 3.0 28510n 3.0 )

* select pins
vs0 s0src 0 pwl(
+ 0n 0 10000n {vdd} 12150n {vdd} 12160n 0 12450n 0 12460n {vdd}
+ 12750n {vdd} 12760n 0 13050n 0 13060n 0 13350n 0 13360n 0
+ 13650n 0 13660n {vdd} 13950n {vdd} 13960n 0 14250n 0 14260n 0
+ 14550n 0 14560n 0 14850n 0 14860n {vdd} 15150n {vdd} 15160n 0
+ 15450n 0 15460n 0 15750n 0 15760n 0 16050n 0 16060n {vdd}
+ 16350n {vdd} 16360n {vdd} 16650n {vdd} 16660n 0 16950n 0 16960n {vdd}
+ 17250n {vdd} 17260n {vdd} 17550n {vdd} 17560n {vdd} 17850n {vdd} 17860n 0
+ 18150n 0 18160n {vdd} 18450n {vdd} 18460n {vdd} 18750n {vdd} 18760n {vdd}
+ 19050n {vdd} 19060n 0 19350n 0 19360n {vdd} 19650n {vdd} 19660n {vdd}
+ 19950n {vdd} 19960n 0 20250n 0 20260n {vdd} 20550n {vdd} 20560n 0
+ 20850n 0 20860n 0 21150n 0 21160n 0 21450n 0 21460n {vdd}
+ 21750n {vdd} 21760n 0 22050n 0 22060n 0 22350n 0 22360n 0
+ 22650n 0 22660n {vdd} 22950n {vdd} 22960n {vdd} 23250n {vdd} 23260n 0
+ 23550n 0 23560n {vdd} 23850n {vdd} 23860n {vdd} 24150n {vdd} 24160n {vdd}
+ 24450n {vdd} 24460n 0 24750n 0 24760n {vdd} 25050n {vdd} 25060n {vdd}
+ 25350n {vdd} 25360n 0 25650n 0 25660n {vdd} 25950n {vdd} 25960n 0
+ 26250n 0 26260n 0 26550n 0 26560n 0 26850n 0 26860n {vdd}
+ 27150n {vdd} 27160n {vdd} 27450n {vdd} 27460n 0 27750n 0 27760n {vdd}
+ 28050n {vdd} 28060n {vdd} 28350n {vdd} 28360n 0 28650n 0 28660n {vdd} )
vs1 s1src 0 pwl(
+ 0n 0 10000n {vdd} 12150n {vdd} 12160n 0 12450n 0 12460n 0
+ 12750n 0 12760n 0 13050n 0 13060n {vdd} 13350n {vdd} 13360n 0
+ 13650n 0 13660n {vdd} 13950n {vdd} 13960n 0 14250n 0 14260n 0
+ 14550n 0 14560n 0 14850n 0 14860n 0 15150n 0 15160n 0
+ 15450n 0 15460n {vdd} 15750n {vdd} 15760n 0 16050n 0 16060n {vdd}
+ 16350n {vdd} 16360n 0 16650n 0 16660n {vdd} 16950n {vdd} 16960n 0
+ 17250n 0 17260n {vdd} 17550n {vdd} 17560n 0 17850n 0 17860n 0
+ 18150n 0 18160n 0 18450n 0 18460n 0 18750n 0 18760n 0
+ 19050n 0 19060n {vdd} 19350n {vdd} 19360n 0 19650n 0 19660n {vdd}
+ 19950n {vdd} 19960n {vdd} 20250n {vdd} 20260n {vdd} 20550n {vdd} 20560n {vdd}
+ 20850n {vdd} 20860n 0 21150n 0 21160n {vdd} 21450n {vdd} 21460n 0
+ 21750n 0 21760n {vdd} 22050n {vdd} 22060n {vdd} 22350n {vdd} 22360n {vdd}
+ 22650n {vdd} 22660n {vdd} 22950n {vdd} 22960n {vdd} 23250n {vdd} 23260n 0
+ 23550n 0 23560n {vdd} 23850n {vdd} 23860n 0 24150n 0 24160n {vdd}
+ 24450n {vdd} 24460n {vdd} 24750n {vdd} 24760n {vdd} 25050n {vdd} 25060n {vdd}
+ 25350n {vdd} 25360n 0 25650n 0 25660n 0 25950n 0 25960n 0
+ 26250n 0 26260n {vdd} 26550n {vdd} 26560n 0 26850n 0 26860n {vdd}
+ 27150n {vdd} 27160n 0 27450n 0 27460n {vdd} 27750n {vdd} 27760n 0
+ 28050n 0 28060n {vdd} 28350n {vdd} 28360n {vdd} 28650n {vdd} 28660n {vdd} )
vs2 s2src 0 pwl(
+ 0n 0 10000n {vdd} 12150n {vdd} 12160n 0 12450n 0 12460n 0
+ 12750n 0 12760n 0 13050n 0 13060n 0 13350n 0 13360n 0
+ 13650n 0 13660n 0 13950n 0 13960n 0 14250n 0 14260n {vdd}
+ 14550n {vdd} 14560n 0 14850n 0 14860n {vdd} 15150n {vdd} 15160n 0
+ 15450n 0 15460n {vdd} 15750n {vdd} 15760n 0 16050n 0 16060n {vdd}
+ 16350n {vdd} 16360n 0 16650n 0 16660n 0 16950n 0 16960n 0
+ 17250n 0 17260n 0 17550n 0 17560n 0 17850n 0 17860n {vdd}
+ 18150n {vdd} 18160n 0 18450n 0 18460n {vdd} 18750n {vdd} 18760n 0
+ 19050n 0 19060n {vdd} 19350n {vdd} 19360n 0 19650n 0 19660n {vdd}
+ 19950n {vdd} 19960n 0 20250n 0 20260n 0 20550n 0 20560n 0
+ 20850n 0 20860n {vdd} 21150n {vdd} 21160n 0 21450n 0 21460n {vdd}
+ 21750n {vdd} 21760n 0 22050n 0 22060n {vdd} 22350n {vdd} 22360n 0
+ 22650n 0 22660n {vdd} 22950n {vdd} 22960n 0 23250n 0 23260n {vdd}
+ 23550n {vdd} 23560n 0 23850n 0 23860n {vdd} 24150n {vdd} 24160n 0
+ 24450n 0 24460n {vdd} 24750n {vdd} 24760n 0 25050n 0 25060n {vdd}
+ 25350n {vdd} 25360n {vdd} 25650n {vdd} 25660n {vdd} 25950n {vdd} 25960n {vdd}
+ 26250n {vdd} 26260n {vdd} 26550n {vdd} 26560n {vdd} 26850n {vdd} 26860n {vdd}
+ 27150n {vdd} 27160n {vdd} 27450n {vdd} 27460n {vdd} 27750n {vdd} 27760n {vdd}
+ 28050n {vdd} 28060n {vdd} 28350n {vdd} 28360n {vdd} 28650n {vdd} 28660n {vdd} )

* breakpoint grid: keeps the step at 0.5 ns or less for 40 ns from each select edge,
* while tmax stays at 2 ns elsewhere, so the long supply ramp costs little
vgrid0 grid0 0 pulse(0 1 12150n 0.5n 0.5n 0.5n 2n 20)
vgrid1 grid1 grid0 pulse(0 1 12450n 0.5n 0.5n 0.5n 2n 20)
vgrid2 grid2 grid1 pulse(0 1 12750n 0.5n 0.5n 0.5n 2n 20)
vgrid3 grid3 grid2 pulse(0 1 13050n 0.5n 0.5n 0.5n 2n 20)
vgrid4 grid4 grid3 pulse(0 1 13350n 0.5n 0.5n 0.5n 2n 20)
vgrid5 grid5 grid4 pulse(0 1 13650n 0.5n 0.5n 0.5n 2n 20)
vgrid6 grid6 grid5 pulse(0 1 13950n 0.5n 0.5n 0.5n 2n 20)
vgrid7 grid7 grid6 pulse(0 1 14250n 0.5n 0.5n 0.5n 2n 20)
vgrid8 grid8 grid7 pulse(0 1 14550n 0.5n 0.5n 0.5n 2n 20)
vgrid9 grid9 grid8 pulse(0 1 14850n 0.5n 0.5n 0.5n 2n 20)
vgrid10 grid10 grid9 pulse(0 1 15150n 0.5n 0.5n 0.5n 2n 20)
vgrid11 grid11 grid10 pulse(0 1 15450n 0.5n 0.5n 0.5n 2n 20)
vgrid12 grid12 grid11 pulse(0 1 15750n 0.5n 0.5n 0.5n 2n 20)
vgrid13 grid13 grid12 pulse(0 1 16050n 0.5n 0.5n 0.5n 2n 20)
vgrid14 grid14 grid13 pulse(0 1 16350n 0.5n 0.5n 0.5n 2n 20)
vgrid15 grid15 grid14 pulse(0 1 16650n 0.5n 0.5n 0.5n 2n 20)
vgrid16 grid16 grid15 pulse(0 1 16950n 0.5n 0.5n 0.5n 2n 20)
vgrid17 grid17 grid16 pulse(0 1 17250n 0.5n 0.5n 0.5n 2n 20)
vgrid18 grid18 grid17 pulse(0 1 17550n 0.5n 0.5n 0.5n 2n 20)
vgrid19 grid19 grid18 pulse(0 1 17850n 0.5n 0.5n 0.5n 2n 20)
vgrid20 grid20 grid19 pulse(0 1 18150n 0.5n 0.5n 0.5n 2n 20)
vgrid21 grid21 grid20 pulse(0 1 18450n 0.5n 0.5n 0.5n 2n 20)
vgrid22 grid22 grid21 pulse(0 1 18750n 0.5n 0.5n 0.5n 2n 20)
vgrid23 grid23 grid22 pulse(0 1 19050n 0.5n 0.5n 0.5n 2n 20)
vgrid24 grid24 grid23 pulse(0 1 19350n 0.5n 0.5n 0.5n 2n 20)
vgrid25 grid25 grid24 pulse(0 1 19650n 0.5n 0.5n 0.5n 2n 20)
vgrid26 grid26 grid25 pulse(0 1 19950n 0.5n 0.5n 0.5n 2n 20)
vgrid27 grid27 grid26 pulse(0 1 20250n 0.5n 0.5n 0.5n 2n 20)
vgrid28 grid28 grid27 pulse(0 1 20550n 0.5n 0.5n 0.5n 2n 20)
vgrid29 grid29 grid28 pulse(0 1 20850n 0.5n 0.5n 0.5n 2n 20)
vgrid30 grid30 grid29 pulse(0 1 21150n 0.5n 0.5n 0.5n 2n 20)
vgrid31 grid31 grid30 pulse(0 1 21450n 0.5n 0.5n 0.5n 2n 20)
vgrid32 grid32 grid31 pulse(0 1 21750n 0.5n 0.5n 0.5n 2n 20)
vgrid33 grid33 grid32 pulse(0 1 22050n 0.5n 0.5n 0.5n 2n 20)
vgrid34 grid34 grid33 pulse(0 1 22350n 0.5n 0.5n 0.5n 2n 20)
vgrid35 grid35 grid34 pulse(0 1 22650n 0.5n 0.5n 0.5n 2n 20)
vgrid36 grid36 grid35 pulse(0 1 22950n 0.5n 0.5n 0.5n 2n 20)
vgrid37 grid37 grid36 pulse(0 1 23250n 0.5n 0.5n 0.5n 2n 20)
vgrid38 grid38 grid37 pulse(0 1 23550n 0.5n 0.5n 0.5n 2n 20)
vgrid39 grid39 grid38 pulse(0 1 23850n 0.5n 0.5n 0.5n 2n 20)
vgrid40 grid40 grid39 pulse(0 1 24150n 0.5n 0.5n 0.5n 2n 20)
vgrid41 grid41 grid40 pulse(0 1 24450n 0.5n 0.5n 0.5n 2n 20)
vgrid42 grid42 grid41 pulse(0 1 24750n 0.5n 0.5n 0.5n 2n 20)
vgrid43 grid43 grid42 pulse(0 1 25050n 0.5n 0.5n 0.5n 2n 20)
vgrid44 grid44 grid43 pulse(0 1 25350n 0.5n 0.5n 0.5n 2n 20)
vgrid45 grid45 grid44 pulse(0 1 25650n 0.5n 0.5n 0.5n 2n 20)
vgrid46 grid46 grid45 pulse(0 1 25950n 0.5n 0.5n 0.5n 2n 20)
vgrid47 grid47 grid46 pulse(0 1 26250n 0.5n 0.5n 0.5n 2n 20)
vgrid48 grid48 grid47 pulse(0 1 26550n 0.5n 0.5n 0.5n 2n 20)
vgrid49 grid49 grid48 pulse(0 1 26850n 0.5n 0.5n 0.5n 2n 20)
vgrid50 grid50 grid49 pulse(0 1 27150n 0.5n 0.5n 0.5n 2n 20)
vgrid51 grid51 grid50 pulse(0 1 27450n 0.5n 0.5n 0.5n 2n 20)
vgrid52 grid52 grid51 pulse(0 1 27750n 0.5n 0.5n 0.5n 2n 20)
vgrid53 grid53 grid52 pulse(0 1 28050n 0.5n 0.5n 0.5n 2n 20)
vgrid54 grid54 grid53 pulse(0 1 28350n 0.5n 0.5n 0.5n 2n 20)
vgrid55 grid55 grid54 pulse(0 1 28650n 0.5n 0.5n 0.5n 2n 20)
rgrid grid55 0 1meg

.control
save v(s0src) v(s1src) v(s2src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) v(pad4src) v(pad5src) v(pad6src) v(pad7src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) i(vpad4) i(vpad5) i(vpad6) i(vpad7) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.enb7) v(xdut.mux)
tran 0.2n 28800n 11900n 2n
set wr_singlescale
set wr_vecnames
wrdata switching.txt v(s0src) v(s1src) v(s2src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) v(pad4src) v(pad5src) v(pad6src) v(pad7src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) i(vpad4) i(vpad5) i(vpad6) i(vpad7) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.enb7) v(xdut.mux)
.endc
.end
