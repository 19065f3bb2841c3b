Frovane sense block, y tone stepped around the tap balance
.include ../ip/tap_mux.spice
.include ../ip/detector.spice
.include ../ip/comparator.spice
.include ../ip/sense.spice

.param vdd=1.2
.param freq=2.4g
.param adn=45m
* balance is the ratio |v(y)|/|v(dn)| at which the taps in sense balance at tt. It moves
* with the tap capacitors, and the decisions only hold while it matches them.
.param balance=2.74

* supply and bias
Vdd vdd 0 {vdd}
Ibdet vdd bdet 10u
XMB bdet bdet 0 0 sg13_lv_nmos w=2u l=1u ng=1

* tones
* y runs in antiphase with dn, as in the LNA. Its amplitude is balance*adn times the
* factor on node ky, which steps at the start of each decision.
Bdn sdn 0 v=1.0 + adn*sin(2*pi*freq*time)
Rdn sdn dn 500
Vky ky 0 pwl(0 1 200n 1 201n 1.02 400n 1.02 401n 0.98 600n 0.98 601n 1.06
+ 800n 1.06 801n 0.94 1000n 0.94 1001n 1.02)
By sy 0 v=vdd/2 - balance*adn*v(ky)*sin(2*pi*freq*time)
Ry sy y 150

* auto-zero, then a strobe in the second period of each decision
Vaz az 0 pulse({vdd} 0 200n 100p 100p 10u 20u)
Vclk clk 0 pulse(0 {vdd} 300n 100p 100p 99.9n 200n)

XDUT dn y az clk q bdet vdd 0 sense
Cq q 0 5f

.option method=gear reltol=1e-4
.save v(q) v(vdd) v(xdut.outa) v(xdut.outb)

.control
tran 20p 1.2u 0 20p

* decisions
* q must hold its level from 60 ns after each strobe to the next one. A measure that
* fails keeps its preset value of -99 and is counted in bad.
compose expect values 1 0 1 0 1
let errors = 0
let bad = 0
let k = 0
repeat 5
  let tclk = 300n + 200n*k
  let tfrom = tclk + 60n
  let tto = tclk + 199n
  let qlo = -99
  let qhi = -99
  meas tran qlo min v(q) from=$&tfrom to=$&tto
  meas tran qhi max v(q) from=$&tfrom to=$&tto
  let vsup = v(vdd)[0]
  if qlo < -50
    let bad = bad + 1
  end
  if qhi < -50
    let bad = bad + 1
  end
  if expect[k] > 0.5
    if qlo < 0.7*vsup
      let errors = errors + 1
    end
  else
    if qhi > 0.3*vsup
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* detector difference before the first two strobes, over 24 tone periods
let ddet = v(xdut.outa) - v(xdut.outb)
let dplus = -99
let dminus = -99
meas tran dplus avg ddet from=290n to=300n
meas tran dminus avg ddet from=490n to=500n
if dplus < -50
  let bad = bad + 1
end
if dminus < -50
  let bad = bad + 1
end

if bad = 0
  let step_mv = 1000*(dplus - dminus)/2
  echo "errors = $&errors"
  echo "step_mv = $&step_mv"
else
  echo "sense_step: $&bad measures failed, no figures"
end
.endc
.end
