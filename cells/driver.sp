* ------------------------------------------------------------------------------
* driver.sp    header gate driver, one-shot and soft release
* ------------------------------------------------------------------------------

.subckt driver cmp vsense vcoarse mask mask_b gate replica vdd_dom trip armed reclose vdd vdd_core vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference branch, 2 uA
* 1.2 Mohm takes 2.4 V at typical. The long diode sets the sinks below by ratio.
xrbias     vdd bias vss          rppd          w=0.5u l=2380u
xnbias     bias bias vss vss     sg13_hv_nmos  w=2u l=4u

* replica and level shift branch
* The replica unit in the header and the shift device sit in one 2 uA branch.
* level is one source-gate drop below the replica level, so the follower below
* settles the header gate at the replica level.
xnlevel    level bias vss vss    sg13_hv_nmos  w=2u l=4u          ; 1:1, 2 uA
xplevel    level level replica replica  sg13_hv_pmos  w=10u l=0.4u  ; as the follower

* vdd_core present detector
* The pull-up mirrors the replica unit at about 0.2 uA; vdd_core above about
* 0.7 V wins and takes core_off low.
xpcore     core_off replica vdd vdd      sg13_hv_pmos  w=10u l=0.4u   ; tenth of a unit
xncore     core_off vdd_core vss vss     sg13_hv_nmos  w=4u l=0.45u   ; wide, on at 1.08 V cold

* ------------------------------------------------------------------------------
* Coarse trip
* ------------------------------------------------------------------------------

* pair bias, 1 uA from half a bias unit
xnpbias    pbias bias vss vss        sg13_hv_nmos  w=1u l=4u
xppbias    pbias pbias vdd vdd       sg13_hv_pmos  w=2u l=4u

* pmos pair against the ladder's coarse tap, 2 uA tail
* vsense is the converter's filtered output, so a workload crest reaches the
* pair already blanked. The pair's wells sit on the tail.
xptail     tail pbias vdd vdd        sg13_hv_pmos  w=4u l=4u
xpsense    mirror vsense tail tail   sg13_hv_pmos  w=4u l=1u
xpref      sum vcoarse tail tail     sg13_hv_pmos  w=4u l=1u
xnmirror   mirror mirror vss vss     sg13_hv_nmos  w=2u l=2u
xnload     sum mirror vss vss        sg13_hv_nmos  w=2u l=2u

* logic level
* sum swings only up to the tail, about 1.5 V, so the first stage is an n
* device against a 2 uA source rather than an inverter. It draws nothing
* until the trip.
xpco1      coarse_b pbias vdd vdd    sg13_hv_pmos  w=4u l=4u
xnco1      coarse_b sum vss vss      sg13_hv_nmos  w=1u l=1u
xpco2      coarse coarse_b vdd vdd   sg13_hv_pmos  w=2u l=0.4u
xnco2      coarse coarse_b vss vss   sg13_hv_nmos  w=1u l=0.45u

* event latch, set by coarse, cleared by the final latch with hold low
* Set wins over clear, so a coarse trip with the final latch still set lifts
* the mask at once. The clear waits for hold to fall as well, because coarse
* drops within about 20 ns of the cut and the final latch must not clear the
* event before the cut command has reset it. Either power-up state ends at
* the first completed release.
xpev1      event coarse_b vdd vdd        sg13_hv_pmos  w=2u l=0.4u
xpev2      event event_b vdd vdd         sg13_hv_pmos  w=2u l=0.4u
xnev1      event coarse_b event_n vss    sg13_hv_nmos  w=2u l=0.45u
xnev2      event_n event_b vss vss       sg13_hv_nmos  w=2u l=0.45u
xpev3      event_bp final_b vdd vdd      sg13_hv_pmos  w=4u l=0.4u
xpev4      event_b hold event_bp vdd     sg13_hv_pmos  w=4u l=0.4u
xpev5      event_b event vdd vdd         sg13_hv_pmos  w=2u l=0.4u
xnev3      event_bn final_b vss vss      sg13_hv_nmos  w=1u l=0.45u
xnev4      event_bn hold vss vss         sg13_hv_nmos  w=1u l=0.45u
xnev5      event_b event event_bn vss    sg13_hv_nmos  w=2u l=0.45u

* ------------------------------------------------------------------------------
* One-shot
* ------------------------------------------------------------------------------

* timing network, 0.5 Mohm and 3 pF, 0.8 us to half supply at typical
* Counted from the start falling, so the off-time from cmp rising is about
* 1.0 us in the guard.
xrtimer    vdd timer vss         rppd          w=0.5u l=990u
xctimer    timer vss             cap_cmim      w=44.6u l=44.6u

* reset switch
* It empties 3 pF within a 5 ns comparator pulse, so the shortest pulse still
* starts a full off-time.
xntreset   timer start vss vss   sg13_hv_nmos  w=10u l=0.45u ng=2

* start, cmp or coarse, buffered for the reset switch
* Logic gates use the minimum hv lengths with p twice n, and series devices
* twice the width of a single one.
xpstart1   start_p cmp vdd vdd         sg13_hv_pmos  w=4u l=0.4u
xpstart2   start_b coarse start_p vdd  sg13_hv_pmos  w=4u l=0.4u
xnstart1   start_b cmp vss vss         sg13_hv_nmos  w=1u l=0.45u
xnstart2   start_b coarse vss vss      sg13_hv_nmos  w=1u l=0.45u
xpstart3   start start_b vdd vdd       sg13_hv_pmos  w=4u l=0.4u
xnstart3   start start_b vss vss       sg13_hv_nmos  w=2u l=0.45u

* timer threshold
* Long devices keep the crowbar current low while the slow ramp crosses.
xptime     run0 timer vdd vdd    sg13_hv_pmos  w=1u l=1u
xntime     run0 timer vss vss    sg13_hv_nmos  w=1u l=1u
xprun1     run1 run0 vdd vdd     sg13_hv_pmos  w=2u l=0.4u
xnrun1     run1 run0 vss vss     sg13_hv_nmos  w=1u l=0.45u
xprun2     running run1 vdd vdd  sg13_hv_pmos  w=2u l=0.4u
xnrun2     running run1 vss vss  sg13_hv_nmos  w=1u l=0.45u

* hold, nor of start and running
xphold1    hold_p start vdd vdd      sg13_hv_pmos  w=4u l=0.4u
xphold2    hold_b running hold_p vdd sg13_hv_pmos  w=4u l=0.4u
xnhold1    hold_b start vss vss      sg13_hv_nmos  w=1u l=0.45u
xnhold2    hold_b running vss vss    sg13_hv_nmos  w=1u l=0.45u
xphold3    hold hold_b vdd vdd       sg13_hv_pmos  w=2u l=0.4u
xnhold3    hold hold_b vss vss       sg13_hv_nmos  w=1u l=0.45u

* ------------------------------------------------------------------------------
* Mask qualification
* ------------------------------------------------------------------------------

* mask_q is set only for mask high, mask_b low, vdd_core present and no coarse
* event, so an undefined shifter (both outputs equal) leaves the guard armed.
xpmask1    mask_n mask vdd vdd        sg13_hv_pmos  w=2u l=0.4u
xnmask1    mask_n mask vss vss        sg13_hv_nmos  w=1u l=0.45u
xpmask2    mask_p1 mask_n vdd vdd     sg13_hv_pmos  w=4u l=0.4u
xpmask3    mask_p2 mask_b mask_p1 vdd sg13_hv_pmos  w=4u l=0.4u
xpmask4    mask_p3 core_off mask_p2 vdd sg13_hv_pmos w=4u l=0.4u
xpmask6    mask_q event mask_p3 vdd   sg13_hv_pmos  w=4u l=0.4u
xnmask2    mask_q mask_n vss vss      sg13_hv_nmos  w=1u l=0.45u
xnmask3    mask_q mask_b vss vss      sg13_hv_nmos  w=1u l=0.45u
xnmask4    mask_q core_off vss vss    sg13_hv_nmos  w=1u l=0.45u
xnmask6    mask_q event vss vss       sg13_hv_nmos  w=1u l=0.45u
xpmask5    mask_q_b mask_q vdd vdd    sg13_hv_pmos  w=2u l=0.4u
xnmask5    mask_q_b mask_q vss vss    sg13_hv_nmos  w=1u l=0.45u

* ------------------------------------------------------------------------------
* Cut path
* ------------------------------------------------------------------------------

* up_b, oai of (start or running) and mask_q_b
xpup1      up_p start vdd vdd        sg13_hv_pmos  w=4u l=0.4u
xpup2      up_b running up_p vdd     sg13_hv_pmos  w=4u l=0.4u
xpup3      up_b mask_q_b vdd vdd     sg13_hv_pmos  w=2u l=0.4u
xnup1      up_b start up_n vss       sg13_hv_nmos  w=2u l=0.45u
xnup2      up_b running up_n vss     sg13_hv_nmos  w=2u l=0.45u
xnup3      up_n mask_q_b vss vss     sg13_hv_nmos  w=2u l=0.45u

* buffer and pull-up
* 60 um charges the gate, its wire and the Miller capacitor (about 6 pF) in a
* few ns. The two buffers taper by about three.
xpup4      up up_b vdd vdd           sg13_hv_pmos  w=6u l=0.4u
xnup4      up up_b vss vss           sg13_hv_nmos  w=3u l=0.45u
xpup5      up_gate up vdd vdd        sg13_hv_pmos  w=20u l=0.4u ng=2
xnup5      up_gate up vss vss        sg13_hv_nmos  w=10u l=0.45u ng=2
xppull     gate up_gate vdd vdd      sg13_hv_pmos  w=60u l=0.4u ng=6

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------

* step 1, follower to the replica level
* The follower sinks a few hundred uA from vdd and fades out at 2 uA, where its
* source matches the replica level. The switch does not limit it. Its well
* and that of the shift device are tied to their sources so the two drops match.
xpfollow   follow level gate gate    sg13_hv_pmos  w=10u l=0.4u
xnfollow   follow soft vss vss       sg13_hv_nmos  w=4u l=0.45u

* step 2, 10 uA into the Miller capacitor
* 1.8 pF plus the header's own overlap of about 0.3 pF gives 4.7 V/us at
* typical. The spread is 3.4 V/us (ss_cold) to 6.3 V/us (ff_hot), because the
* reference current follows vdd and both passives move together.
xnramp     ramp bias vss vss         sg13_hv_nmos  w=10u l=4u ng=5   ; 5:1, 10 uA
xnrampsw   gate soft ramp vss        sg13_hv_nmos  w=2u l=0.45u
xcmiller   gate vdd_dom              cap_cmim      w=34.5u l=34.5u

* step 3, gate-low detector
* A weak p and a strong n put the threshold near a third of vdd, below the
* Miller plateau at every corner, so the gate crosses it only once the domain
* has reached vdd and the plateau has ended.
xplow      low gate vdd vdd          sg13_hv_pmos  w=0.6u l=2u
xnlow      low gate vss vss          sg13_hv_nmos  w=2u l=0.45u
xplow2     low_b low vdd vdd         sg13_hv_pmos  w=2u l=0.4u
xnlow2     low_b low vss vss         sg13_hv_nmos  w=1u l=0.45u

* set, nor of low_b and hold
xpset1     set_p low_b vdd vdd       sg13_hv_pmos  w=4u l=0.4u
xpset2     set hold set_p vdd        sg13_hv_pmos  w=4u l=0.4u
xnset1     set low_b vss vss         sg13_hv_nmos  w=1u l=0.45u
xnset2     set hold vss vss          sg13_hv_nmos  w=1u l=0.45u

* final latch, reset by the cut command
* A trip held off by mask leaves it set, so armed falls only with a real cut.
xpfin1     final_p up vdd vdd        sg13_hv_pmos  w=4u l=0.4u
xpfin2     final final_b final_p vdd sg13_hv_pmos  w=4u l=0.4u
xnfin1     final up vss vss          sg13_hv_nmos  w=1u l=0.45u
xnfin2     final final_b vss vss     sg13_hv_nmos  w=1u l=0.45u
xpfin3     final_bp set vdd vdd      sg13_hv_pmos  w=4u l=0.4u
xpfin4     final_b final final_bp vdd sg13_hv_pmos w=4u l=0.4u
xnfin3     final_b set vss vss       sg13_hv_nmos  w=1u l=0.45u
xnfin4     final_b final vss vss     sg13_hv_nmos  w=1u l=0.45u

* soft, nor of hold and final
xpsoft1    soft_p hold vdd vdd       sg13_hv_pmos  w=4u l=0.4u
xpsoft2    soft final soft_p vdd     sg13_hv_pmos  w=4u l=0.4u
xnsoft1    soft hold vss vss         sg13_hv_nmos  w=1u l=0.45u
xnsoft2    soft final vss vss        sg13_hv_nmos  w=1u l=0.45u

* dn_b, aoi of (final and hold_b) or mask_q
xpdn1      dn_p mask_q vdd vdd       sg13_hv_pmos  w=4u l=0.4u
xpdn2      dn_b final dn_p vdd       sg13_hv_pmos  w=4u l=0.4u
xpdn3      dn_b hold_b dn_p vdd      sg13_hv_pmos  w=4u l=0.4u
xndn1      dn_b mask_q vss vss       sg13_hv_nmos  w=1u l=0.45u
xndn2      dn_b final dn_n vss       sg13_hv_nmos  w=2u l=0.45u
xndn3      dn_n hold_b vss vss       sg13_hv_nmos  w=2u l=0.45u

* buffer and pull-down
* 20 um holds the gate at vss against the Miller current of domain steps.
xpdn4      dn_gate dn_b vdd vdd      sg13_hv_pmos  w=8u l=0.4u
xndn4      dn_gate dn_b vss vss      sg13_hv_nmos  w=4u l=0.45u
xnpull     gate dn_gate vss vss      sg13_hv_nmos  w=20u l=0.45u ng=4

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* reclose, high until the final pull-down
xprec1     rec_n final_b vdd vdd     sg13_hv_pmos  w=2u l=0.4u
xnrec1     rec_n final_b vss vss     sg13_hv_nmos  w=1u l=0.45u
xprec2     reclose rec_n vdd vdd     sg13_hv_pmos  w=4u l=0.4u
xnrec2     reclose rec_n vss vss     sg13_hv_nmos  w=2u l=0.45u

* trip flag on vdd_core
* Two inverters from hold, so the flag reads 0 while vdd is down and every
* driver node sits at 0. hv devices because the first input swings to vdd.
* The p devices are wider because they see only vdd_core of drive.
xptrip1    trip_b hold vdd_core vdd_core  sg13_hv_pmos  w=4u l=0.4u
xntrip1    trip_b hold vss vss            sg13_hv_nmos  w=1u l=0.45u
xptrip2    trip trip_b vdd_core vdd_core  sg13_hv_pmos  w=4u l=0.4u
xntrip2    trip trip_b vss vss            sg13_hv_nmos  w=1u l=0.45u

* armed flag on vdd_core
* High once the final latch is set, that is with the header fully on or
* masked on. It reads 0 without vdd, and falls with every real cut.
xparmed1   armed_b final vdd_core vdd_core  sg13_hv_pmos  w=4u l=0.4u
xnarmed1   armed_b final vss vss            sg13_hv_nmos  w=1u l=0.45u
xparmed2   armed armed_b vdd_core vdd_core  sg13_hv_pmos  w=4u l=0.4u
xnarmed2   armed armed_b vss vss            sg13_hv_nmos  w=1u l=0.45u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* The gate line runs out to the header array, so it gets the largest share.
cw_gate     gate vss       100f
cw_bias     bias vss       10f
cw_level    level vss      10f
cw_timer    timer vss      10f
cw_running  running vss    10f
cw_hold     hold vss       10f
cw_hold_b   hold_b vss     10f
cw_mask_q   mask_q vss     10f
cw_up       up vss         10f
cw_upgate   up_gate vss    30f
cw_dngate   dn_gate vss    20f
cw_soft     soft vss       10f
cw_final    final vss      10f
cw_final_b  final_b vss    10f
cw_low      low vss        5f
cw_core     core_off vss   5f
cw_trip_b   trip_b vss     5f
cw_armed_b  armed_b vss    5f
cw_pbias    pbias vss      5f
cw_tail     tail vss       5f
cw_mirror   mirror vss     5f
cw_sum      sum vss        5f
cw_coarse_b coarse_b vss   5f
cw_coarse   coarse vss     10f
cw_event    event vss      10f
cw_event_b  event_b vss    5f
cw_start_b  start_b vss    5f
cw_start    start vss      10f

.ends driver
