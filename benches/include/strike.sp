* ----------------------------------------------------------------------------
* strike.sp  Double-exponential particle strike
* ----------------------------------------------------------------------------

* The current flows out of FROM into TO: I0 (exp(-t/150p) - exp(-t/5p)) from
* time on, with I0 = q/145p. ngspice sets no breakpoints for an exp source, so
* a marker source with corners through the pulse makes the step land on it.
.subckt strike FROM TO q=50f time=1
istrike  FROM TO  exp(0 {q/145p} {time} 5p {time} 150p)
vmarker  marker 0  pwl(0 0 {time} 0 {time+2p} 1 {time+5p} 0 {time+10p} 1 {time+18p} 0
+                      {time+30p} 1 {time+50p} 0 {time+80p} 1 {time+120p} 0 {time+180p} 1
+                      {time+260p} 0 {time+400p} 1 {time+600p} 0 {time+1n} 1 {time+1.5n} 0
+                      {time+2n} 1 {time+3n} 0)
rmarker  marker 0  1meg
.ends strike
