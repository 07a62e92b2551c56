bankcapsar array_ac: each unit's capacitance from its bottom plate to TOP
* ============================================================================
* array_ac.sp   unit capacitances to TOP and TOP's to VREFN
* ============================================================================

* ---- array -----------------------------------------------------------------
Xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+    b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 top vrefn cdac_array

* ---- TOP driven through the 1 kOhm of the VCM source -----------------------
Vtop  drive 0    dc 0 ac 1
Rtop  drive top  1k

* ---- bottom plates held low through 2 kOhm, each with its ammeter ----------
* 2 kOhm is about the on-resistance of a bottom-plate driver's low switch.
Rb0   b0   m0   2k
Rb1   b1   m1   2k
Rb2   b2   m2   2k
Rb3   b3   m3   2k
Rb4   b4   m4   2k
Rb5   b5   m5   2k
Rb6   b6   m6   2k
Rb7   b7   m7   2k
Rb8   b8   m8   2k
Rb9   b9   m9   2k
Rb10  b10  m10  2k
Rb11  b11  m11  2k
Rb12  b12  m12  2k
Rb13  b13  m13  2k
Rb14  b14  m14  2k
Rb15  b15  m15  2k
Rb16  b16  m16  2k
Rb17  b17  m17  2k
Rb18  b18  m18  2k
Rb19  b19  m19  2k
Rb20  b20  m20  2k
Rb21  b21  m21  2k
Rb22  b22  m22  2k
Rb23  b23  m23  2k
Rb24  b24  m24  2k
Rb25  b25  m25  2k
Rb26  b26  m26  2k
Rb27  b27  m27  2k
Rb28  b28  m28  2k
Rb29  b29  m29  2k
Rb30  b30  m30  2k
Rb31  b31  m31  2k
Vb0   m0   0    0
Vb1   m1   0    0
Vb2   m2   0    0
Vb3   m3   0    0
Vb4   m4   0    0
Vb5   m5   0    0
Vb6   m6   0    0
Vb7   m7   0    0
Vb8   m8   0    0
Vb9   m9   0    0
Vb10  m10  0    0
Vb11  m11  0    0
Vb12  m12  0    0
Vb13  m13  0    0
Vb14  m14  0    0
Vb15  m15  0    0
Vb16  m16  0    0
Vb17  m17  0    0
Vb18  m18  0    0
Vb19  m19  0    0
Vb20  m20  0    0
Vb21  m21  0    0
Vb22  m22  0    0
Vb23  m23  0    0
Vb24  m24  0    0
Vb25  m25  0    0
Vb26  m26  0    0
Vb27  m27  0    0
Vb28  m28  0    0
Vb29  m29  0    0
Vb30  m30  0    0
Vb31  m31  0    0
Vvrefn  vrefn  0    0

* ---- capacitances, from each branch current over the TOP voltage -----------
* At 1 kHz the 2 kOhm resistors move each bottom plate by 5e-7 of TOP's swing.
.control
set num_threads=1
ac lin 1 1k 1k
let w = 2*pi*real(frequency)
let c_unit = vector(32)
let k = 0
while k < 32
  set n = "$&k"
  let c_unit[k] = imag(i(vb$n) / v(top)) / w * 1e15
  let k = k + 1
end
let unit_mean_ff = mean(c_unit)
let unit_min_ff = vecmin(c_unit)
let unit_max_ff = vecmax(c_unit)
let unit_spread_pct = 100 * vecmax(abs(c_unit - unit_mean_ff)) / unit_mean_ff
let top_vrefn_ff = imag(i(vvrefn) / v(top)) / w * 1e15
let top_total_ff = -imag(i(vtop) / v(top)) / w * 1e15
print unit_mean_ff
print unit_min_ff
print unit_max_ff
print unit_spread_pct
print top_vrefn_ff
print top_total_ff
.endc
.end
