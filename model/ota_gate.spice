* cusp_ota input current against the common mode
.param level=0.50 feed_level=0.56

vsupply vdd 0 {vdd}
vvcm vcm 0 dc {level}
xref vdd 0 ibias vcasc vtune vfollow vcm cusp_ref
xota vdd 0 plus minus out ibias vcasc cusp_ota
vout out 0 dc {level}

* A femtoampere current through a voltage source is below the solver's current
* tolerance, so each input is fed through 10 Gohm and its current read as the drop.
vin feed 0 dc {feed_level}
rplus feed plus 10g
rminus feed minus 10g
* The reference and the tune generator start near their levels: from the default start the
* first level's operating point fails at ff_hot, and with the drawn reference the top level
* failed at ss_cold until vcasc and nres were given start values as well.
.nodeset v(plus)={feed_level} v(minus)={feed_level} v(xref.nbias)=0.2 v(xref.pbias)={vdd-0.4} v(vtune)=0.15
+ v(vfollow)=0.75 v(vcasc)=0.9 v(xref.nres)=0.07

.control
set num_threads=1
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* LEVELS
* Each level is an operating point of its own, with the inputs set near the feed. A dc
* sweep of the feed stops part way down at ss_cold, and a plain operating point fails at
* some levels at ff_hot. A level whose operating point fails keeps -1 in every column,
* which the bench rejects.
let levels = 0.56 - 0.01 * vector(27)
let count = length(levels)
let v_minus = 0 * levels - 1
let i_minus = 0 * levels - 1
let i_plus = 0 * levels - 1
let k = 0
repeat $&count
  let next = levels[k]
  alterparam feed_level = $&next
  reset
  destroy all
  op
  let v_minus[k] = v(minus)
  let i_minus[k] = (v(feed) - v(minus)) / 10g
  let i_plus[k] = (v(feed) - v(plus)) / 10g
  let k = k + 1
end

* wrdata writes nothing from the constants plot, so the columns go to a new one.
setplot new
let minus_level = const.v_minus
let minus_current = const.i_minus
let plus_current = const.i_plus
wrdata ota_gate.txt minus_level minus_current plus_current
.endc
.end
