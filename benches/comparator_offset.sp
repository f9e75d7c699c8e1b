* Comparator offset before chopping
.include ../cells/redac_core.sp

* supply and bias, 5 uA from a kit mirror
VAVDD avdd 0 {vdd}
XBR nbias nbias 0 0 sg13_hv_nmos w=2u l=4u
XRBR avdd nbias 0 rppd w=1u l=1860u
XBC ib_cmp nbias 0 0 sg13_hv_nmos w=2u l=4u
XCB nbias 0 cap_cmim w=7u l=7u

* inputs through 1 kOhm, INN above INP by the trial difference
.param level=0.75 trial=0
VINP inp_src 0 {level}
RINP inp_src inp 1k
VINN inn_src 0 {level + trial}
RINN inn_src inn 1k
XCP inp 0 cap_cmim w=36.5u l=36.5u
XCN inn 0 cap_cmim w=7u l=7u

* preamplifier on, CHOP low, one strobe at 300 ns
RCHOP chop 0 1k
VEN en_src 0 {vdd}
REN en_src cmp_en 1k
VSTROBE strobe_src 0 pwl(0 0 300n 0 300.5n {vdd})
RSTROBE strobe_src strobe 1k

* references for the driver, which idles in reset with RCN held at VREFL
VRH vrh_src 0 1.25
RRH vrh_src vrefh 50
VRL vrl_src 0 0.25
RRL vrl_src vrefl 50
RIDLE idle 0 1k
RRST avdd rst 1k

* comparator inside the drawn core
XDUT idle idle idle idle rst chop strobe cmp_en vrefh vrefl rcn inp inn ib_cmp out avdd 0 redac_core
XLOAD out 0 cap_cmim w=3u l=3u

* start the SR latch cleared
.ic v(xdut.xcmp.q)=0

.csparam halfvdd={vdd/2}

.control
set num_threads=1
option numdgt=8

* bisect the difference at which OUT flips, at three common modes
* OUT is high when INP is the higher input, so a difference below the offset reads high.
let levels = vector(3)
let offsets = vector(3)
let levels[0] = 0.25
let levels[1] = 0.75
let levels[2] = 1.25
let index = 0
let high_out = $&halfvdd
while index < 3
  let lowest = -0.02
  let highest = 0.02
  let step = 0
  * Stop at 20 uV. A trial a few uV from the trip left one mismatch sample's latch regenerating
  * at the 1 ns step limit, and ngspice gave up on its time step.
  while step < 11
    let middle = (lowest + highest) / 2
    let lev = levels[index]
    alterparam level = $&lev
    alterparam trial = $&middle
    reset
    tran 0.2n 340n 0 1n
    meas tran decided find v(out) at=338n
    if decided > high_out
      let lowest = middle
    else
      let highest = middle
    end
    destroy all
    let step = step + 1
  end
  let offsets[index] = 1e3 * (lowest + highest) / 2
  let index = index + 1
end
print levels offsets
let worst = 0
let index = 0
while index < 3
  if abs(offsets[index]) > abs(worst)
    let worst = offsets[index]
  end
  let index = index + 1
end
let offset_mv = worst
print offset_mv
.endc
.end
