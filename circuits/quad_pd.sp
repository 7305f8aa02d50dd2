* quad_pd
.subckt quad_pd vdd vss vbn rst_n ref div y vctl

* delay-locked line on the reference
xline_ref vdd vss vctl vfloor ref ref_late dll_line
xlock vdd vss ref ref_late lock_err xor_pd
xpump vdd vss vbn rst_n lock_err vctl vfloor dll_pump

* replica line on the divided clock
xline_div vdd vss vctl vfloor div div_late dll_line

* Both line outputs are inverted, which the detector does not see. ref_late drives two
* detector inputs, so div_late carries the gates of a third.
xquad vdd vss ref_late div_late y xor_pd
Ndummy_p vdd div_late vdd vdd pmos_lvt l=42n nfin=2 $ gate load of one xor_pd input
Ndummy_n vss div_late vss vss nmos_lvt l=42n nfin=4 $ gate load of one xor_pd input

* nets between blocks
cvfloor vfloor vss {0.5f*wire_scale}
cref_late ref_late vss {0.5f*wire_scale}
cdiv_late div_late vss {0.5f*wire_scale}
clock_err lock_err vss {0.5f*wire_scale}
.ends quad_pd
