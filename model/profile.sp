* KHOLDO model under a 1 ms load profile
nregulator vin 0 vref tap tap vout kholdo_fit
.include $ROOT/benches/frame.inc
.include model.params

.param steady_load=0 regulating_hint=0
.nodeset v(vout)=1.2 v(tap)=0.6
* The frame's own load is off, and its lines still read iload.
.param iload=5m

* LOAD PROFILE
* Steps between 0, 0.1, 1 and 5 mA with 1 us edges, a burst of ten 5 mA pulses (1 us edges, 2 us at
* 5 mA, every 10 us), a ramp from 0 to 5 mA over 200 us and a step back to 0 with a 10 us edge.
* model/record.tcl reads the load from this line, so it holds plain numbers only.
iload vout 0 pwl(0 0 40u 0 41u 0.1m 80u 0.1m 81u 1m 120u 1m 121u 5m 160u 5m 161u 1m
+ 200u 1m 201u 0.1m 240u 0.1m 241u 5m 280u 5m 281u 0.1m 320u 0.1m 321u 0 360u 0 361u 1m
+ 400u 1m 401u 0 440u 0 441u 5m 480u 5m 481u 0
+ 520u 0 521u 5m 523u 5m 524u 0 530u 0 531u 5m 533u 5m 534u 0
+ 540u 0 541u 5m 543u 5m 544u 0 550u 0 551u 5m 553u 5m 554u 0
+ 560u 0 561u 5m 563u 5m 564u 0 570u 0 571u 5m 573u 5m 574u 0
+ 580u 0 581u 5m 583u 5m 584u 0 590u 0 591u 5m 593u 5m 594u 0
+ 600u 0 601u 5m 603u 5m 604u 0 610u 0 611u 5m 613u 5m 614u 0
+ 660u 0 860u 5m 900u 5m 910u 0 1000u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 10n 1m 0 20n
rusage time
wrdata profile.txt v(vout)
.endc
.end
