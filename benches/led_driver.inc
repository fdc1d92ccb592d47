* miclockin benches: the LED driver's light as the photodiode sees it, a modulation of -1 to 1 about its mean

* The driver counts the master clock's ticks, so a restart falls on a tick, and it takes RESTART's fall as
* the modulation's phase zero. While RESTART is high it holds the light at its mean, less a residual
* modulation that runs on from time zero. LAG is the luminescence phase in degrees, and PATH is 0 on the
* reference path and 1 on the sensing path.
*   fexc         excitation frequency of the master clock, four ticks a cycle
*   ferr         frequency error of the modulation against fexc
*   held         1 holds the light while RESTART is high, 0 never holds it
*   restarts     1 restarts at every fall of RESTART, 0 only at falls before tonly
*   latency      time from RESTART's fall to the modulation's start on the reference path
*   latency_sens the same on the sensing path
*   residual     fraction of the modulation left while held
*   harmonic     fraction of third harmonic, lagging three times the fundamental as a delay would
.subckt led_driver restart lag path light fexc=150k ferr=0 held=1 restarts=1 tonly=0 latency=0
+ latency_sens=0 residual=0 harmonic=0 vdd=1.2

* held while RESTART is high, tick count of its last fall
* The tick count is sampled from a ramp and rounded, which places the restart on the tick itself.
BGATE gate 0 v = {held}*v(restart)*({restarts} + (1 - {restarts})*u({tonly} - time))
BTICKS ticks 0 v = time*4*{fexc}
SRESTART ticks restart_tick gate 0 restart_switch
CRESTART restart_tick 0 1n
.model restart_switch sw vt={vdd/2} vh=0 ron=1m roff=1e15

* modulation from its start, and the residual while held
* The start is kept in ticks, and the light ramps on over 1 ns from it as the bridges' edges do.
* A divisor written as a brace goes wrong in ngspice (note on a braced expression after a division).
BSTART start 0 v = floor(v(restart_tick) + 0.5) + ({4*fexc*latency} + {4*fexc*(latency_sens - latency)}*v(path))
BRUN run 0 v = (1 - v(gate)*({1/vdd}))*u2((time - v(start)*({0.25/fexc}))*1e9)
BLIGHT light 0 v = v(run)*(sin(2*pi*{fexc*(1 + ferr)}*(time - v(start)*({0.25/fexc})) - v(lag)*pi/180)
+ + {harmonic}*sin(3*(2*pi*{fexc*(1 + ferr)}*(time - v(start)*({0.25/fexc})) - v(lag)*pi/180)))
+ + (1 - v(run))*{residual}*sin(2*pi*{fexc*(1 + ferr)}*time - v(lag)*pi/180)
.ends led_driver
