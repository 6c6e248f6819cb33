trim ladder taps, thevenin resistance and off current

.option method=trap
.param low=0 mid=0 high=0 on=1

vsupply vdd 0 {vdd}
vladder_supply ladder_vdd 0 {vdd}
venable enable_source 0 {on*vdd}
vlow low_source 0 {low*vdd}
vmid mid_source 0 {mid*vdd}
vhigh high_source 0 {high*vdd}
xenable_drive enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xlow_drive low_source 0 0 vdd vdd force_low sky130_fd_sc_hd__buf_2
xmid_drive mid_source 0 0 vdd vdd force_mid sky130_fd_sc_hd__buf_2
xhigh_drive high_source 0 0 vdd vdd force_high sky130_fd_sc_hd__buf_2

xdut enable force_low force_mid force_high cap_top ladder_vdd 0 trim_ladder

* filter as load, cap_top probed by a current source for the thevenin resistance
xfilter vctrl cap_top vdd 0 loop_filter
iprobe 0 cap_top dc 0

.control
set num_threads=1
let shares = vector(3)
let thevenin = vector(3)
let index = 0
while index lt 3
  alterparam low = 0
  alterparam mid = 0
  alterparam high = 0
  if index eq 0
    alterparam low = 1
  end
  if index eq 1
    alterparam mid = 1
  end
  if index eq 2
    alterparam high = 1
  end
  reset
  op
  let shares[index] = v(cap_top) / v(vdd)
  let thevenin[index] = v(cap_top)
  alter iprobe dc = 10u
  op
  let thevenin[index] = (v(cap_top) - thevenin[index]) / 10u
  alter iprobe dc = 0
  let index = index + 1
end

* enable low with a force asserted
alterparam low = 0
alterparam mid = 1
alterparam high = 0
alterparam on = 0
reset
op
let off = abs(i(vladder_supply))

let share_low = shares[0]
let share_mid = shares[1]
let share_high = shares[2]
let thevenin_kohm = max(thevenin[0], max(thevenin[1], thevenin[2])) / 1000
let off_pa = off * 1e12
echo "share_low = $&share_low"
echo "share_mid = $&share_mid"
echo "share_high = $&share_high"
echo "thevenin_kohm = $&thevenin_kohm"
echo "off_pa = $&off_pa"
.endc

.end
