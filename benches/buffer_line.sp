* Buffer transfer over the span, through the tracking hold

.param level=0.75

* supplies and bias
Vavdd avdd 0 {vdd}
Xbias ibfol ibbuf ibcmp avdd 0 redac_bias

* follower's and comparator's bias loads
XLF ibfol ibfol avdd avdd sg13_hv_pmos w=4u l=2u
XLC ibcmp ibcmp avdd avdd sg13_hv_pmos w=4u l=2u

* level through a kit resistor and the tracking hold
Vlevel level 0 {level}
XRL level fol 0 rppd w=1u l=4u
Vhold holdsrc 0 0
Rhold holdsrc hold 1k
Xhold fol hld hold hold avdd 0 redac_hold

* buffer into the output load
Xbuf hld vout vout ibbuf avdd 0 redac_buffer
XCL vout 0 cap_cmim w=36.5u l=36.5u

* operating point
.nodeset v(xbias.ngate)=0.95 v(xbias.pgate)={vdd-1.1} v(ibfol)={vdd-1.1} v(ibbuf)={vdd-1.1}
+ v(ibcmp)={vdd-1.1} v(fol)={level} v(hld)={level} v(vout)={level}
+ v(xbuf.z)={level} v(xbuf.s)={level+1.3} v(xbuf.x)=0.72 v(xbuf.x1)=0.8

.save v(hld) v(vout)

.control
option numdgt=8
let worst = 0

* sweep the held level at the supply's ends and middle
* The line runs through the sweep's end points, so offset and gain error drop out and only the
* bend is left.
foreach supply 3.0 3.3 3.6
  alter vavdd dc=$supply
  dc vlevel 0.24 1.25 5m
  let last = length(v(hld)) - 1
  let error = (v(vout) - v(hld)) * 1000
  let slope = (error[last] - error[0]) / (v(hld)[last] - v(hld)[0])
  let departure = abs(error - error[0] - slope * (v(hld) - v(hld)[0]))
  let largest = vecmax(departure)
  let bottom = error[0]
  let top = error[last]
  echo "supply $supply V: largest departure $&largest mV, VOUT - HLD $&bottom mV at the bottom, $&top mV at the top"
  if largest > worst
    let worst = largest
  end
end

echo "buffer_line_mv = $&worst"
.endc

.end
