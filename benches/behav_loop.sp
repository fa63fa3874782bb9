adaslope behavioural closed loop at 7 GHz

.param vdd=0.7 rscale=1 cscale=1 wire=1 wire_ring=1 wire_vi=1 wire_tspc=1

.include ../circuits/adaslope_core.sp
.include ../behav/pfd.sp
.include ../behav/chargepump.sp
.include ../behav/loopfilter.sp
.include ../behav/bias.sp
.include ../behav/viconv.sp
.include ../behav/ring.sp
.include ../behav/div2.sp
.include ../behav/divm.sp
.include ../behav/clkbuf.sp

xcore ref en rstb preset slope band0 band1 band2 nsel0 nsel1 trim0 trim1 trim2 bypass vc fb out vdd 0 adaslope_core

* supply
vsupply vdd 0 {vdd}

* reference, 250 MHz
* the behavioural dividers give their first fb edge at 1.8214 ns, less 2.4 ps because the pump
* already runs from the first reference edge, which is placed 400 ps ahead of it at 1.4190 ns
vrefclk refclk 0 pulse(0 {vdd} 1.40899n 20p 20p 1.98n 4n)
rref refclk ref 50

* controls: N = 28, band 7, pump trim 4
ven en 0 {vdd}
vrstb rstb 0 {vdd}
vpreset preset 0 0
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
vnsel0 nsel0 0 {vdd}
vnsel1 nsel1 0 {vdd}
vslope slope 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vbypass bypass 0 0

* output load
cout out 0 20f

* start at the lock voltage
.ic v(vc)=0.35 v(xcore.xlf.c1)=0.35

.options method=trap
.tran 1p 800n 0 2.8p

.control
set wr_singlescale
set wr_vecnames
run
rusage time totalcputime
wrdata behav_loop.data v(ref) v(fb) v(vc) v(out) i(vsupply)

* phase error t_fb - t_ref at a reference edge, with the fb edge searched from half a period
* before it; trig/targ returns the difference itself, because a time measured alone is rounded
* to 0.1 ps this late in the run
let half = mean(v(vdd))/2
let period = 4n
let tstop = time[length(time)-1]
meas tran tfirst when v(ref)=$&half rise=1
let last = tfirst + floor((tstop - tfirst)/period)*period
let failed = 0

meas tran delay trig v(ref) val=$&half rise=1 targ v(fb) val=$&half rise=1
let start = 1e12*delay

* last 20 reference cycles
let phase = vector(20)
let k = 0
while k < 20
  let tedge = last - (19 - k)*period
  let tsearch = tedge - period/2
  let delay = 1
  meas tran delay trig v(ref) val=$&half rise=1 td=$&tsearch targ v(fb) val=$&half rise=1 td=$&tsearch
  if delay > period/2 or delay < -period/2
    let failed = failed + 1
  end
  let phase[k] = 1e12*delay
  let k = k + 1
end
let at720 = phase[0]
let at800 = phase[19]
let drift = vecmax(phase) - vecmin(phase)
let static = mean(phase)

meas tran vcmin min v(vc)
meas tran vcmax max v(vc)
let inside = vcmin >= 0.25 and vcmax <= 0.45

echo
echo phase error at the first edge (ps)      $&start
echo phase error at 720 ns (ps)              $&at720
echo phase error at 800 ns (ps)              $&at800
echo drift over the last 20 cycles (ps)      $&drift
echo static phase over the last 20 cycles (ps) $&static
echo vc minimum and maximum (V)              $&vcmin $&vcmax
echo vc inside 0.25 to 0.45 V                $&inside
echo failed edge measurements                $&failed
.endc

.end
