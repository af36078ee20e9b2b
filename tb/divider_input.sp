* Bench load for the divider input: the first latch's clock pair plus its input wiring
.subckt divider_input inp inn vdd vss

* clock pair
* The drains go straight to vdd because only the gate capacitance matters here, and the
* common source makes the differential input see the full Cgs as it does in the latch.
XMclkp vdd inp com vss sg13_lv_nmos w=8u l=0.13u    ; about 12 fF per side with overlap
XMclkn vdd inn com vss sg13_lv_nmos w=8u l=0.13u
XRtail com vss vss rppd w=0.5u l=3u b=0             ; self-biased tail, tens of uA

* input wiring
XCwirep inp vss cap_cmim w=3u l=3u                  ; about 13 fF of route from the buffer
XCwiren inn vss cap_cmim w=3u l=3u

.ends divider_input
