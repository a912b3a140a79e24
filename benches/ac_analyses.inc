* The ac bench's analyses, after the trim search
.control
* closed loop from the input
alter vin acmag=1
ac dec 40 1e5 2e9
wrdata closed_loop.txt v(out) v(vref)
alter vin acmag=0

* Tian probe, voltage then current injection
alter vprobe acmag=1
ac dec 40 1e5 2e9
wrdata tian_voltage.txt v(out) v(fbo)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e5 2e9
wrdata tian_current.txt i(vprobe)
alter iprobe acmag=0

* rx, current into inm with z held
alter cshortz c=1
alter iinx acmag=1
ac dec 1 1e5 1e6
wrdata rx.txt v(inm) i(vzm)
alter iinx acmag=0
alter cshortz c=1f

* Z capacitance and resistance, current into z with inm held
alter cshortx c=1
alter iinz acmag=1
ac dec 1 1e5 1e7
wrdata znode.txt v(xtop.z)
.endc
