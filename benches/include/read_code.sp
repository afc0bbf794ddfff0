* ----------------------------------------------------------------------------
* read_code.sp  Searched codes and status as probe voltages
* ----------------------------------------------------------------------------
* Probes only, on the logic's outputs: nothing here drives the pair.

bcode_n      code_n      0  v = 8*u(v(trim_n3)-vdd/2) + 4*u(v(trim_n2)-vdd/2)
+                             + 2*u(v(trim_n1)-vdd/2) + u(v(trim_n0)-vdd/2)
bcode_p      code_p      0  v = 8*u(v(trim_p3)-vdd/2) + 4*u(v(trim_p2)-vdd/2)
+                             + 2*u(v(trim_p1)-vdd/2) + u(v(trim_p0)-vdd/2)
bvalid_n     valid_n     0  v = u(v(done)-vdd/2) * u(vdd/2-v(defective_n)) * u(v(code_n)-0.5)
bvalid_p     valid_p     0  v = u(v(done)-vdd/2) * u(vdd/2-v(defective_p)) * u(v(code_p)-0.5)
rcode_n      code_n      0  1meg
rcode_p      code_p      0  1meg
rvalid_n     valid_n     0  1meg
rvalid_p     valid_p     0  1meg
