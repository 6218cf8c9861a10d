buffer loop gain in unity gain, broken at INN by voltage and current injection

vdd vdd 0 {vdd}
iref vdd ibias dc 1u
xbias ibias vbn vdd 0 bias_mirror
xbuffer inp inn out vbn vdd 0 buffer_opamp
cload out 0 5p

vsource source 0 dc 1.65
rsource source inp 1k

* zero-volt probe keeps the loop closed at DC
vinject inn out dc 0 ac 0
iinject 0 inn dc 0 ac 0

.options reltol=1e-4 vntol=1e-7 method=gear
.save v(out) v(inn) i(vinject)

.control
set wr_singlescale
set wr_vecnames

foreach level 1.15 1.65 2.15
  alter vsource dc = $level

  * voltage run: tv = -v(out)/v(inn)
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 0.1 1g
  let tv = -v(out)/v(inn)
  set voltage_run = $curplot

  * current run: ti = i(vinject)/i(into INN)
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 0.1 1g
  let ti = i(vinject)/(1 - i(vinject))

  * loop gain from the two runs
  let tvv = {$voltage_run}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  set table = loop_{$level}.txt
  wrdata $table loop_db loop_deg
  alter iinject acmag = 0
end
.endc

.end
