bankcapsar blocks units: each unit's capacitance from its bottom plate to TOP
* ============================================================================
* units.sp   unit capacitances of the sampling array, one seed
* ============================================================================

* ---- array, TOP driven through the 1 kOhm of the VCM source ----------------
Xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+    b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 top vrefn cdac_array
Vtop  drive  0    dc 0 ac 1
Rtop  drive  top  1k
Vrefn  vrefn  0    0

* ---- each bottom plate held at ground by its own ammeter --------------------
Vb0   b0   0  0
Vb1   b1   0  0
Vb2   b2   0  0
Vb3   b3   0  0
Vb4   b4   0  0
Vb5   b5   0  0
Vb6   b6   0  0
Vb7   b7   0  0
Vb8   b8   0  0
Vb9   b9   0  0
Vb10  b10  0  0
Vb11  b11  0  0
Vb12  b12  0  0
Vb13  b13  0  0
Vb14  b14  0  0
Vb15  b15  0  0
Vb16  b16  0  0
Vb17  b17  0  0
Vb18  b18  0  0
Vb19  b19  0  0
Vb20  b20  0  0
Vb21  b21  0  0
Vb22  b22  0  0
Vb23  b23  0  0
Vb24  b24  0  0
Vb25  b25  0  0
Vb26  b26  0  0
Vb27  b27  0  0
Vb28  b28  0  0
Vb29  b29  0  0
Vb30  b30  0  0
Vb31  b31  0  0

* ---- capacitances, from each plate's current over the TOP voltage ----------
.control
set num_threads=1
set numdgt=7
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let k = 0
while k < 32
  set n = "$&k"
  let unit_ff_$n = imag(i(vb$n) / v(top)) / w * 1e15
  print unit_ff_$n
  let k = k + 1
end
.endc
.end
