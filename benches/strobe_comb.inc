* miclockin benches: step comb through the ten strobe edges of one search

* Breakpoints every 0.2 ns for 10 ns hold the step small while the comparator's clock buffer
* switches. With free steps, about one mismatch sample in forty stopped there on a too small timestep.
.subckt strobe_comb first=30u period=50u width=1u
Vr1 r1 0 pulse 0 1m {first + 0*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf1 f1 0 pulse 0 1m {first + 0*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr2 r2 0 pulse 0 1m {first + 1*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf2 f2 0 pulse 0 1m {first + 1*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr3 r3 0 pulse 0 1m {first + 2*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf3 f3 0 pulse 0 1m {first + 2*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr4 r4 0 pulse 0 1m {first + 3*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf4 f4 0 pulse 0 1m {first + 3*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr5 r5 0 pulse 0 1m {first + 4*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf5 f5 0 pulse 0 1m {first + 4*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
.ends strobe_comb
