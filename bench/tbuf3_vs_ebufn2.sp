segmented driver and unit leg beside the kit's sg13g2_ebufn_2

* SUPPLIES
* Each cell has a supply of its own, as in the select bench.
VTBUF3 supply_tbuf3 0 {vdd}
VEBUFN2_250FF supply_ebufn2_250ff 0 {vdd}
VLEG supply_leg 0 {vdd}
VEBUFN2_100FF supply_ebufn2_100ff 0 {vdd}

* INPUT
* One straight 50 ps ramp drives every A, rising at 1 ns and falling at 8 ns. The
* slowest output, the kit's cell on 0.25 pF at the slow corner, settles well
* within the 7 ns that each edge is given.
VA a 0 PWL(0 0 1n 0 1.05n {vdd} 8n {vdd} 8.05n 0)

* CELLS
* shd_tbuf3 has every leg on and the kit's cells have TE_B low.
XTBUF3 a supply_tbuf3 supply_tbuf3 supply_tbuf3 z_tbuf3 supply_tbuf3 0 shd_tbuf3
XEBUFN2_250FF z_ebufn2_250ff a 0 supply_ebufn2_250ff 0 sg13g2_ebufn_2
XLEG a supply_leg z_leg supply_leg 0 shd_tbuf_leg
XEBUFN2_100FF z_ebufn2_100ff a 0 supply_ebufn2_100ff 0 sg13g2_ebufn_2

* LOADS
CTBUF3 z_tbuf3 0 0.25p
CEBUFN2_250FF z_ebufn2_250ff 0 0.25p
CLEG z_leg 0 100f
CEBUFN2_100FF z_ebufn2_100ff 0 100f

.control
set num_threads=1
tran 1p 15n

let supply = v(supply_tbuf3)[0]
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply

* DELAYS AND SLEWS
* A at half supply to Z at half supply, and Z from 20 to 80 % of the supply. Each
* figure starts negative, so that an edge that is not found stops the run with
* a non-zero exit in place of printing a number.
foreach cell tbuf3 ebufn2_250ff leg ebufn2_100ff
  let delay_{$cell}_rise = -1
  let delay_{$cell}_fall = -1
  let slew_{$cell}_rise = -1
  let slew_{$cell}_fall = -1
  meas tran delay_{$cell}_rise trig v(a) val=$&half td=0.5n rise=1 targ v(z_{$cell}) val=$&half td=0.5n rise=1
  meas tran delay_{$cell}_fall trig v(a) val=$&half td=7.5n fall=1 targ v(z_{$cell}) val=$&half td=7.5n fall=1
  meas tran slew_{$cell}_rise trig v(z_{$cell}) val=$&low td=0.5n rise=1 targ v(z_{$cell}) val=$&high td=0.5n rise=1
  meas tran slew_{$cell}_fall trig v(z_{$cell}) val=$&high td=7.5n fall=1 targ v(z_{$cell}) val=$&low td=7.5n fall=1
end

* FIGURES
* In ps, for bench/tbuf3_vs_ebufn2.tcl to take the worse edge and the ratios.
* The names go through set, since an if or a let takes no two substitutions in
* one vector name.
foreach cell tbuf3 ebufn2_250ff leg ebufn2_100ff
  foreach edge rise fall
    set delay_name = delay_{$cell}_{$edge}
    set slew_name = slew_{$cell}_{$edge}
    if $delay_name <= 0 | $slew_name <= 0
      echo "tbuf3_vs_ebufn2: no $edge edge of $cell was found"
      quit 1
    end
    let delay = $delay_name * 1e12
    let slew = $slew_name * 1e12
    echo "delay_{$cell}_{$edge}_ps = $&delay"
    echo "slew_{$cell}_{$edge}_ps = $&slew"
  end
end
quit
.endc

.end
