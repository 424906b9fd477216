klarwideband supply and start-up
.include environment.spice

* 50 ohm port at the output, which is AC-coupled inside
rload rfout 0 50

* supply ramp from 0 V
vsupply vsupply 0 pwl(0 0 10u {vdd})

* mode pin follows the ramp, falls at 25 us, rises at 45 us
* With lp_reference=1 the pin stays low, which gives the low-power current that
* the sample after the mode edges must match.
.param lp_reference=0
.param mode_high={vdd*(1-lp_reference)}
vmode mode 0 pwl(0 0 10u {mode_high} 25u {mode_high} 25.001u 0 45u 0 45.001u {mode_high})

.control
save i(vsupply) v(vsupply) v(xdut.fol_g) i(l.xdut.xcoils.xld1.lwhole) i(l.xdut.xcoils.xtcoil.la)
save @m.xdut.xref.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xmref.msky130_fd_pr__nfet_01v8[id]
tran 10n 64u 0 20n
meas tran hg_first avg i(vsupply) from=19u to=20u
meas tran lp_sample avg i(vsupply) from=43u to=44u
meas tran hg_again avg i(vsupply) from=63u to=64u

* start-up branch 9 us after the ramp
meas tran startup_current find @m.xdut.xref.xmstart.msky130_fd_pr__nfet_01v8[id] at=19u
meas tran reference_current find @m.xdut.xref.xmref.msky130_fd_pr__nfet_01v8[id] at=19u

* stage currents from the coil branches outside the core
* L_D1 carries M1's current and L_A carries the cascode's. The follower's drain
* is fed inside the core, so its current is read as the rest of the supply
* current, together with the bias.
meas tran cg_ma avg i(l.xdut.xcoils.xld1.lwhole) from=19u to=20u
meas tran cascode_ma avg i(l.xdut.xcoils.xtcoil.la) from=19u to=20u
meas tran fol_g_level avg v(xdut.fol_g) from=19u to=20u
meas tran cg_lp_ma avg i(l.xdut.xcoils.xld1.lwhole) from=43u to=44u
meas tran cascode_lp_ma avg i(l.xdut.xcoils.xtcoil.la) from=43u to=44u
let cg_hg = 1000*cg_ma
let cascode_hg = 1000*cascode_ma
let rest_hg = -1000*hg_first - cg_hg - cascode_hg
let cg_lp = 1000*cg_lp_ma
let cascode_lp = 1000*cascode_lp_ma
let rest_lp = -1000*lp_sample - cg_lp - cascode_lp
echo "high-gain stage currents: CG $&cg_hg mA, cascode $&cascode_hg mA, follower and bias $&rest_hg mA"
echo "low-power stage currents: CG $&cg_lp mA, cascode $&cascode_lp mA, follower and bias $&rest_lp mA"
echo "fol_g level in high gain $&fol_g_level V"

let idd_hg = -1000*hg_first
let idd_lp = -1000*lp_sample
let idd_return = -1000*hg_again
meas tran supply_level avg v(vsupply) from=19u to=20u
let power = supply_level*idd_hg
let ratio = idd_lp/idd_hg
let startup = 100*abs(startup_current)/abs(reference_current)
let return_pct = 100*(idd_return - idd_hg)/idd_hg
echo "low-power supply current after the mode edges: $&idd_lp mA"
echo "high-gain supply current after the return to high gain: $&idd_return mA"
echo "idd_hg_ma = $&idd_hg"
echo "power_hg_mw = $&power"
echo "lp_current_ratio = $&ratio"
echo "startup_pct = $&startup"
echo "hg_return_pct = $&return_pct"
set first_hg = "$&idd_hg"
set first_lp = "$&idd_lp"

* low-power current from a ramp with the pin held low
alterparam lp_reference=1
reset
save i(vsupply)
tran 10n 20u 0 20n
meas tran lp_direct avg i(vsupply) from=19u to=20u
let lp_direct_ma = -1000*lp_direct
let lp_hold = 100*($first_lp - lp_direct_ma)/lp_direct_ma
echo "low-power supply current with the pin held low from the ramp: $&lp_direct_ma mA"
echo "lp_hold_pct = $&lp_hold"

* rerun the high-gain sample with the mismatch switch off
alterparam lp_reference=0
alterparam mc_mm_switch=0
reset
save i(vsupply)
tran 10n 20u 0 20n
meas tran hg_typical avg i(vsupply) from=19u to=20u
let typical = -1000*hg_typical
let deviation = 100*($first_hg - typical)/typical
echo "high-gain supply current with the mismatch switch off: $&typical mA"
echo "idd_hg_dev_pct = $&deviation"
.endc
.end
