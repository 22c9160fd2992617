* shoclk pump currents of every trim code from rail to rail

* One dc sweep of a path voltage walks every code: the held output steps across the range, up for
* even codes and down for odd ones, and the trim bits then ramp to the next code in four steps.
* Each point starts from its neighbour, so one operating point serves all 16 codes; a sweep per
* code needs gmin stepping each time, and a nested sweep jumps back and needs it too.
* bench/blocks.sh writes the path sources (bhold, btrim3 to btrim0) as pwl of v(path).

* supply
vsupply vdd 0 {vdd}
vpath path 0 0
rpath path 0 1meg

* source copy: up on, dn off, controls through 1 kOhm
vhigh high 0 {vdd}
vlow low 0 0
rup_source high up_source 1k
rupb_source low upb_source 1k
rdn_source low dn_source 1k
rdnb_source high dnb_source 1k
ren_source high en_source 1k

* sink copy: dn on, up off
rup_sink low up_sink 1k
rupb_sink high upb_sink 1k
rdn_sink high dn_sink 1k
rdnb_sink low dnb_sink 1k
ren_sink high en_sink 1k

* preset off in both
roff_source low off_source 1k
roff_sink low off_sink 1k

* trim bits from the path, shared through 1 kOhm each
rtrim3 trim3_path trim3 1k
rtrim2 trim2_path trim2 1k
rtrim1 trim1_path trim1 1k
rtrim0 trim0_path trim0 1k

* held outputs through probes
vprobe_source source_out held 0
vprobe_sink sink_out held 0

xbias_source vdd 0 0 ibp_source ibn_source shoclk_bias
xsource vdd 0 up_source upb_source dn_source dnb_source en_source trim3 trim2 trim1 trim0
+ off_source off_source off_source ibn_source source_out source_out shoclk_cp
xbias_sink vdd 0 0 ibp_sink ibn_sink shoclk_bias
xsink vdd 0 up_sink upb_sink dn_sink dnb_sink en_sink trim3 trim2 trim1 trim0
+ off_sink off_sink off_sink ibn_sink sink_out sink_out shoclk_cp
