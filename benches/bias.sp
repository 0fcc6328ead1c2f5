bias_mirror testbench

.include $ROOT/benches/stimulus.sp

vsup vdd 0 {vdd}
vref_sup vdd_ref 0 {vdd}
xref iref vdd_ref 0 iref_source
xdut vdd 0 iref en nbias vcg vfb bias_mirror

* Enable falls at 20 ns
ven ensrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
ren ensrc en 1k

* Sink gates of the IP, about 3 pF
vdrain drain 0 0.25
xload drain nbias 0 0 sg13_lv_nmos w=768u l=0.5u ng=192

* Probe unit
vprobe drain probe 0
xprobe probe nbias 0 0 sg13_lv_nmos w=8u l=0.5u ng=2

.control
* Turn off the transient fallback, so that an operating point that does
* not converge stops the run instead of passing a wrong bias on.
optran 0 1 1 0 0 0
op
unset opvalue
set opvalue = "$&v(nbias)"
strcmp nonop "$opvalue" ""
if $nonop = 0
  echo "Error: bias_mirror operating point did not converge"
  quit 1
end

let unit_ua = i(vprobe)*1e6
let vcg_drop_mv = (v(vdd)-v(vcg))*1e3
let vfb_drop_mv = (v(vdd)-v(vfb))*1e3
let idd_en_ua = -i(vsup)*1e6
print unit_ua vcg_drop_mv vfb_drop_mv idd_en_ua

tran 0.1n 100n
let last = length(time)-1
let unit_dis_ua = i(vprobe)[last]*1e6
let idd_dis_ua = -i(vsup)[last]*1e6
print unit_dis_ua idd_dis_ua
.endc

.end
