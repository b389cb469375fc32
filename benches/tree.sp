Serialiser tree: 16:1 latch-mux tree and divider chain
* ==============================================================================
* tree.sp  16:1 latch-mux tree with its divider chain
* ==============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdiv       vdd_div    0          {vdd}
Vmux       vdd_mux    0          {vdd}
Vaux       vdd_aux    0          {vdd}

* ------------------------------------------------------------------------------
* Clock stand-in for ckgen, 1.25 GHz
* ------------------------------------------------------------------------------
Vck        ck_source  0          pulse(0 {vdd} 200p 50p 50p 350p 800p)
Vckb       ckb_source 0          pulse({vdd} 0 200p 50p 50p 350p 800p)
Rck        ck_source  ck_pad     50
Rckb       ckb_source ckb_pad    50

Xck1_n     ck_mid     ck_pad     0          0        sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ stand-in first stage
Xck1_p     ck_mid     ck_pad     vdd_aux    vdd_aux  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
Xck2_n     ck         ck_mid     0          0        sg13_lv_nmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ drives last stage and first divider
Xck2_p     ck         ck_mid     vdd_aux    vdd_aux  sg13_lv_pmos  w=4.00u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u
Xckb1_n    ckb_mid    ckb_pad    0          0        sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ stand-in first stage
Xckb1_p    ckb_mid    ckb_pad    vdd_aux    vdd_aux  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
Xckb2_n    ckb        ckb_mid    0          0        sg13_lv_nmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ drives last stage
Xckb2_p    ckb        ckb_mid    vdd_aux    vdd_aux  sg13_lv_pmos  w=4.00u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------
Xdiv1      ck         ck2        ck2b       vdd_div  0  div2
Xdiv2      ck2        ck4        ck4b       vdd_div  0  div2
Xdiv3      ck4        ck_par     ck_parb    vdd_div  0  div2
Xdiv4      ck_par     ck_word    ck_wordb   vdd_div  0  div2

* Each divider starts with q low so that its first toggle follows the first
* rising edge of its clock, because a static divider can settle at DC on its
* metastable point.
.ic v(xdiv1.slave)={vdd} v(xdiv1.slave_b)=0 v(xdiv1.master)=0 v(xdiv1.master_b)={vdd}
.ic v(xdiv2.slave)={vdd} v(xdiv2.slave_b)=0 v(xdiv2.master)=0 v(xdiv2.master_b)={vdd}
.ic v(xdiv3.slave)={vdd} v(xdiv3.slave_b)=0 v(xdiv3.master)=0 v(xdiv3.master_b)={vdd}
.ic v(xdiv4.slave)={vdd} v(xdiv4.slave_b)=0 v(xdiv4.master)=0 v(xdiv4.master_b)={vdd}

* ------------------------------------------------------------------------------
* Parallel data, PRBS7 in bit order, launched on ck_par
* ------------------------------------------------------------------------------
Vd0        d0_source   0          pwl(0 0 31475p 0 31525p {vdd} 44275p {vdd} 44325p 0 
+ 69875p 0 69925p {vdd} 76275p {vdd} 76325p 0 82675p 0 82725p {vdd} 89075p {vdd} 89125p 0 
+ 108275p 0 108325p {vdd})
Vd1        d1_source   0          pwl(0 0 18675p 0 18725p {vdd} 25075p {vdd} 25125p 0 
+ 31475p 0 31525p {vdd} 37875p {vdd} 37925p 0 57075p 0 57125p {vdd} 82675p {vdd} 82725p 0 
+ 95475p 0 95525p {vdd} 101875p {vdd} 101925p 0)
Vd2        d2_source   0          pwl(0 0 5875p 0 5925p {vdd} 31475p {vdd} 31525p 0 
+ 44275p 0 44325p {vdd} 50675p {vdd} 50725p 0 69875p 0 69925p {vdd} 76275p {vdd} 76325p 0 
+ 82675p 0 82725p {vdd} 95475p {vdd} 95525p 0 108275p 0 108325p {vdd})
Vd3        d3_source   0          pwl(0 0 18675p 0 18725p {vdd} 25075p {vdd} 25125p 0 
+ 31475p 0 31525p {vdd} 44275p {vdd} 44325p 0 57075p 0 57125p {vdd} 76275p {vdd} 76325p 0 
+ 82675p 0 82725p {vdd} 89075p {vdd} 89125p 0 95475p 0 95525p {vdd} 101875p {vdd} 101925p 0 
+ 114675p 0 114725p {vdd})
Vd4        d4_source   0          pwl(0 0 5875p 0 5925p {vdd} 25075p {vdd} 25125p 0 
+ 31475p 0 31525p {vdd} 37875p {vdd} 37925p 0 44275p 0 44325p {vdd} 50675p {vdd} 50725p 0 
+ 63475p 0 63525p {vdd} 95475p {vdd} 95525p 0 101875p 0 101925p {vdd} 108275p {vdd} 108325p 0)
Vd5        d5_source   0          pwl(0 0 12275p 0 12325p {vdd} 44275p {vdd} 44325p 0 
+ 50675p 0 50725p {vdd} 57075p {vdd} 57125p 0 82675p 0 82725p {vdd} 101875p {vdd} 101925p 0)
Vd6        d6_source   0          pwl(0 {vdd} 5875p {vdd} 5925p 0 31475p 0 31525p {vdd} 
+ 50675p {vdd} 50725p 0 69875p 0 69925p {vdd} 76275p {vdd} 76325p 0 89075p 0 89125p {vdd} 
+ 95475p {vdd} 95525p 0 108275p 0 108325p {vdd})
Vd7        d7_source   0          pwl(0 0 18675p 0 18725p {vdd} 25075p {vdd} 25125p 0 
+ 37875p 0 37925p {vdd} 44275p {vdd} 44325p 0 57075p 0 57125p {vdd} 69875p {vdd} 69925p 0 
+ 76275p 0 76325p {vdd} 89075p {vdd} 89125p 0 95475p 0 95525p {vdd} 101875p {vdd} 101925p 0 
+ 108275p 0 108325p {vdd})
Vd8        d8_source   0          pwl(0 0 5875p 0 5925p {vdd} 18675p {vdd} 18725p 0 
+ 25075p 0 25125p {vdd} 37875p {vdd} 37925p 0 44275p 0 44325p {vdd} 50675p {vdd} 50725p 0 
+ 57075p 0 57125p {vdd} 69875p {vdd} 69925p 0 76275p 0 76325p {vdd} 101875p {vdd} 101925p 0 
+ 108275p 0 108325p {vdd})
Vd9        d9_source   0          pwl(0 0 5875p 0 5925p {vdd} 18675p {vdd} 18725p 0 
+ 25075p 0 25125p {vdd} 50675p {vdd} 50725p 0 57075p 0 57125p {vdd} 69875p {vdd} 69925p 0 
+ 89075p 0 89125p {vdd} 101875p {vdd} 101925p 0 108275p 0 108325p {vdd} 114675p {vdd} 114725p 0)
Vd10       d10_source  0          pwl(0 0 5875p 0 5925p {vdd} 18675p {vdd} 18725p 0 
+ 37875p 0 37925p {vdd} 50675p {vdd} 50725p 0 57075p 0 57125p {vdd} 63475p {vdd} 63525p 0 
+ 76275p 0 76325p {vdd} 82675p {vdd} 82725p 0 89075p 0 89125p {vdd} 108275p {vdd} 108325p 0 
+ 114675p 0 114725p {vdd})
Vd11       d11_source  0          pwl(0 0 5875p 0 5925p {vdd} 12275p {vdd} 12325p 0 
+ 25075p 0 25125p {vdd} 31475p {vdd} 31525p 0 37875p 0 37925p {vdd} 57075p {vdd} 57125p 0 
+ 63475p 0 63525p {vdd} 82675p {vdd} 82725p 0 95475p 0 95525p {vdd} 108275p {vdd} 108325p 0)
Vd12       d12_source  0          pwl(0 {vdd} 5875p {vdd} 5925p 0 12275p 0 12325p {vdd} 
+ 31475p {vdd} 31525p 0 44275p 0 44325p {vdd} 57075p {vdd} 57125p 0 69875p 0 69925p {vdd} 
+ 76275p {vdd} 76325p 0 82675p 0 82725p {vdd} 89075p {vdd} 89125p 0 95475p 0 95525p {vdd} 
+ 101875p {vdd} 101925p 0 108275p 0 108325p {vdd})
Vd13       d13_source  0          pwl(0 {vdd} 5875p {vdd} 5925p 0 18675p 0 18725p {vdd} 
+ 25075p {vdd} 25125p 0 31475p 0 31525p {vdd} 37875p {vdd} 37925p 0 44275p 0 44325p {vdd} 
+ 50675p {vdd} 50725p 0 57075p 0 57125p {vdd} 101875p {vdd} 101925p 0)
Vd14       d14_source  0          pwl(0 0 5875p 0 5925p {vdd} 50675p {vdd} 50725p 0 
+ 89075p 0 89125p {vdd} 95475p {vdd} 95525p 0)
Vd15       d15_source  0          pwl(0 0 37875p 0 37925p {vdd} 44275p {vdd} 44325p 0 
+ 76275p 0 76325p {vdd} 89075p {vdd} 89125p 0 114675p 0 114725p {vdd})

Rd0        d0_source   d0        1k
Rd1        d1_source   d1        1k
Rd2        d2_source   d2        1k
Rd3        d3_source   d3        1k
Rd4        d4_source   d4        1k
Rd5        d5_source   d5        1k
Rd6        d6_source   d6        1k
Rd7        d7_source   d7        1k
Rd8        d8_source   d8        1k
Rd9        d9_source   d9        1k
Rd10       d10_source  d10       1k
Rd11       d11_source  d11       1k
Rd12       d12_source  d12       1k
Rd13       d13_source  d13       1k
Rd14       d14_source  d14       1k
Rd15       d15_source  d15       1k

Xflop0     q0        q0_n      ck_par     d0        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop1     q1        q1_n      ck_par     d1        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop2     q2        q2_n      ck_par     d2        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop3     q3        q3_n      ck_par     d3        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop4     q4        q4_n      ck_par     d4        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop5     q5        q5_n      ck_par     d5        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop6     q6        q6_n      ck_par     d6        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop7     q7        q7_n      ck_par     d7        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop8     q8        q8_n      ck_par     d8        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop9     q9        q9_n      ck_par     d9        vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop10    q10       q10_n     ck_par     d10       vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop11    q11       q11_n     ck_par     d11       vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop12    q12       q12_n     ck_par     d12       vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop13    q13       q13_n     ck_par     d13       vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop14    q14       q14_n     ck_par     d14       vdd_aux  vdd_aux  0  sg13g2_dfrbp_1
Xflop15    q15       q15_n     ck_par     d15       vdd_aux  vdd_aux  0  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* 16:1 tree
* ------------------------------------------------------------------------------
* d[i] enters cell i mod 8 of the 16:8 stage, on a for i < 8 and on b
* otherwise, so that bit 0 leaves first and the bits follow in order.
* The 16:8 stage closes on the falling edge of ck_par, half a period
* after the flops launch.
Xmux8_0    q0        q8        ck_parb  ck_par   s8_0   vdd_mux  0  latch_mux
Xmux8_1    q1        q9        ck_parb  ck_par   s8_1   vdd_mux  0  latch_mux
Xmux8_2    q2        q10       ck_parb  ck_par   s8_2   vdd_mux  0  latch_mux
Xmux8_3    q3        q11       ck_parb  ck_par   s8_3   vdd_mux  0  latch_mux
Xmux8_4    q4        q12       ck_parb  ck_par   s8_4   vdd_mux  0  latch_mux
Xmux8_5    q5        q13       ck_parb  ck_par   s8_5   vdd_mux  0  latch_mux
Xmux8_6    q6        q14       ck_parb  ck_par   s8_6   vdd_mux  0  latch_mux
Xmux8_7    q7        q15       ck_parb  ck_par   s8_7   vdd_mux  0  latch_mux

Xmux4_0    s8_0      s8_4      ck4      ck4b     s4_0   vdd_mux  0  latch_mux
Xmux4_1    s8_1      s8_5      ck4      ck4b     s4_1   vdd_mux  0  latch_mux
Xmux4_2    s8_2      s8_6      ck4      ck4b     s4_2   vdd_mux  0  latch_mux
Xmux4_3    s8_3      s8_7      ck4      ck4b     s4_3   vdd_mux  0  latch_mux

Xmux2_0    s4_0      s4_2      ck2      ck2b     s2_0   vdd_mux  0  latch_mux
Xmux2_1    s4_1      s4_3      ck2      ck2b     s2_1   vdd_mux  0  latch_mux

Xmux1      s2_0     s2_1     ck       ckb      y      vdd_mux  0  latch_mux

* ------------------------------------------------------------------------------
* Loads and wire estimates
* ------------------------------------------------------------------------------
Xload1_n   line1      y          0          0        sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ delay line input
Xload1_p   line1      y          vdd_aux    vdd_aux  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
Xload2_n   line2      y          0          0        sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ delay line input
Xload2_p   line2      y          vdd_aux    vdd_aux  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
Xload3_n   line3      y          0          0        sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ delay line input
Xload3_p   line3      y          vdd_aux    vdd_aux  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
Cy         y          0          30f
Cline1     line1      0          5f
Cline2     line2      0          5f
Cline3     line3      0          5f

Xlogic     logic_ck   ck_word    vdd_aux  0  sg13g2_buf_1

Cw_ck       ck         0          10f
Cw_ckb      ckb        0          10f
Cw_ck2      ck2        0          10f
Cw_ck2b     ck2b       0          10f
Cw_ck4      ck4        0          15f
Cw_ck4b     ck4b       0          15f
Cw_ck_par   ck_par     0          40f
Cw_ck_parb  ck_parb    0          20f
Cw_ck_word  ck_word    0          10f
Cw_ck_wordb ck_wordb   0          5f
Cw_q0       q0         0          5f
Cw_q1       q1         0          5f
Cw_q2       q2         0          5f
Cw_q3       q3         0          5f
Cw_q4       q4         0          5f
Cw_q5       q5         0          5f
Cw_q6       q6         0          5f
Cw_q7       q7         0          5f
Cw_q8       q8         0          5f
Cw_q9       q9         0          5f
Cw_q10      q10        0          5f
Cw_q11      q11        0          5f
Cw_q12      q12        0          5f
Cw_q13      q13        0          5f
Cw_q14      q14        0          5f
Cw_q15      q15        0          5f
Cw_s8_0     s8_0       0          5f
Cw_s8_1     s8_1       0          5f
Cw_s8_2     s8_2       0          5f
Cw_s8_3     s8_3       0          5f
Cw_s8_4     s8_4       0          5f
Cw_s8_5     s8_5       0          5f
Cw_s8_6     s8_6       0          5f
Cw_s8_7     s8_7       0          5f
Cw_s4_0     s4_0       0          5f
Cw_s4_1     s4_1       0          5f
Cw_s4_2     s4_2       0          5f
Cw_s4_3     s4_3       0          5f
Cw_s2_0     s2_0       0          5f
Cw_s2_1     s2_1       0          5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(y) v(ck) v(ckb) v(ck2) v(ck2b) v(ck4) v(ck4b) v(ck_par) v(ck_parb) v(vdd_mux)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(s8_0) v(s8_1) v(s8_2) v(s8_3) v(s8_4) v(s8_5) v(s8_6) v(s8_7) v(s4_0)
+ v(s4_1) v(s4_2) v(s4_3) v(s2_0) v(s2_1) i(vdiv) i(vmux) i(vaux)
.tran 1p 120n 0 10p

.control
run

* Sampled copies on a 1 ps grid
linearize
let half  = v(vdd_mux)[0] / 2
let tm    = time
let n     = length(tm)
let tnext = tm[1,n-1]
let grid  = tm[1] - tm[0]
let ui    = 400e-12
let found = 1

* Rising clock edges at the cells
foreach node ck_par ck_parb ck4 ck2 ck
  let level = v($node) gt half
  let rise_$node = (level[1,n-1] - level[0,n-2]) gt 0.5
end

* Data edges at the stage inputs and at y
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  let level = v($node) gt half
  let edge_$node = abs(level[1,n-1] - level[0,n-2])
end
foreach node s8_0 s8_1 s8_2 s8_3 s8_4 s8_5 s8_6 s8_7 s4_0 s4_1 s4_2 s4_3 s2_0 s2_1 y
  let level = v($node) gt half
  let edge_$node = abs(level[1,n-1] - level[0,n-2])
end

* Launching edge of the first compared word
let launch = 0
let count = 0
while count < 2
  let start = floor(launch / grid)
  let launch = vecmin(rise_ck_par[start,n-2] * tnext[start,n-2] + (1 - rise_ck_par[start,n-2]))
  if launch > 0.9
    let found = 0
    break
  end
  let launch = launch + 1e-12
  let count = count + 1
end
let launch = launch - 1e-12

* Phase of the bit grid at y
let start = floor((launch + 2e-9) / grid)
let y_phase = vecmin(edge_y[start,n-2] * tnext[start,n-2] + (1 - edge_y[start,n-2]))
if y_phase > 0.9
  let found = 0
end

* Expected bits, PRBS7 from the first compared word on
compose expected values 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
+ 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
+ 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
+ 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
+ 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
+ 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
+ 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
+ 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
+ 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
+ 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
+ 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
+ 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
+ 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0
+ 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0
let bits = length(expected)

* Alignment search over 64 bit positions, with y sampled mid-bit
let best_errors = bits
let best_start  = 0
let close_count = 0
let first_slot  = ceil((launch + 1e-9 - y_phase) / ui)
let j = 0
while j < 64
  let bit_start = y_phase + ui * (first_slot + j)
  let errors_here = 0
  let k = 0
  while k < bits
    let index = floor((bit_start + ui * (k + 0.5) - tm[0]) / grid + 0.5)
    if index > n - 1
      let errors_here = bits
      break
    end
    let sample = v(y)[index] gt half
    if abs(sample - expected[k]) > 0.5
      let errors_here = errors_here + 1
    end
    if errors_here > bits / 4
      break
    end
    let k = k + 1
  end
  if errors_here < best_errors
    let best_errors = errors_here
    let best_start  = bit_start
  end
  if errors_here <= bits / 4
    let close_count = close_count + 1
  end
  let j = j + 1
end

* A missing edge or a second near match counts every bit as wrong.
let errors = bits
if found > 0.5
  if close_count < 1.5
    let errors = best_errors
  end
end
let latency_ps = (best_start - launch) * 1e12

* Setup and hold margins, 16:8 stage
let setup = 1
let hold  = 1
let seen  = 0
let period = 6.4e-09
let start = floor((launch + period) / grid)
let edge_time = vecmin(rise_ck_parb[start,n-2] * tnext[start,n-2] + (1 - rise_ck_parb[start,n-2]))
while edge_time < tm[n-1] - period
  let last_index = floor((edge_time - tm[0]) / grid) - 1
  let open_index = floor((edge_time - period + 20e-12 - tm[0]) / grid)
  let after_index = floor((edge_time + period - 20e-12 - tm[0]) / grid)
  foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    let arrival = vecmax(edge_{$node}[open_index,last_index] * tnext[open_index,last_index])
    if arrival > 0
      let seen = seen + 1
      let setup = min(setup, edge_time - arrival)
    end
    let window = edge_{$node}[last_index+1,after_index]
    let change = vecmin(window * tnext[last_index+1,after_index] + (1 - window))
    if change < 0.9
      let hold = min(hold, change - edge_time)
    end
  end
  let start = floor((edge_time + period / 2) / grid)
  let edge_time = vecmin(rise_ck_parb[start,n-2] * tnext[start,n-2] + (1 - rise_ck_parb[start,n-2]))
end
if seen < 1
  let found = 0
end
let setup_16_8_ps = setup * 1e12
let hold_16_8_ps  = hold * 1e12

* Setup and hold margins, 8:4 stage
let setup = 1
let hold  = 1
let seen  = 0
let period = 3.2e-09
let start = floor((launch + period) / grid)
let edge_time = vecmin(rise_ck4[start,n-2] * tnext[start,n-2] + (1 - rise_ck4[start,n-2]))
while edge_time < tm[n-1] - period
  let last_index = floor((edge_time - tm[0]) / grid) - 1
  let open_index = floor((edge_time - period + 20e-12 - tm[0]) / grid)
  let after_index = floor((edge_time + period - 20e-12 - tm[0]) / grid)
  foreach node s8_0 s8_1 s8_2 s8_3 s8_4 s8_5 s8_6 s8_7
    let arrival = vecmax(edge_{$node}[open_index,last_index] * tnext[open_index,last_index])
    if arrival > 0
      let seen = seen + 1
      let setup = min(setup, edge_time - arrival)
    end
    let window = edge_{$node}[last_index+1,after_index]
    let change = vecmin(window * tnext[last_index+1,after_index] + (1 - window))
    if change < 0.9
      let hold = min(hold, change - edge_time)
    end
  end
  let start = floor((edge_time + period / 2) / grid)
  let edge_time = vecmin(rise_ck4[start,n-2] * tnext[start,n-2] + (1 - rise_ck4[start,n-2]))
end
if seen < 1
  let found = 0
end
let setup_8_4_ps = setup * 1e12
let hold_8_4_ps  = hold * 1e12

* Setup and hold margins, 4:2 stage
let setup = 1
let hold  = 1
let seen  = 0
let period = 1.6e-09
let start = floor((launch + period) / grid)
let edge_time = vecmin(rise_ck2[start,n-2] * tnext[start,n-2] + (1 - rise_ck2[start,n-2]))
while edge_time < tm[n-1] - period
  let last_index = floor((edge_time - tm[0]) / grid) - 1
  let open_index = floor((edge_time - period + 20e-12 - tm[0]) / grid)
  let after_index = floor((edge_time + period - 20e-12 - tm[0]) / grid)
  foreach node s4_0 s4_1 s4_2 s4_3
    let arrival = vecmax(edge_{$node}[open_index,last_index] * tnext[open_index,last_index])
    if arrival > 0
      let seen = seen + 1
      let setup = min(setup, edge_time - arrival)
    end
    let window = edge_{$node}[last_index+1,after_index]
    let change = vecmin(window * tnext[last_index+1,after_index] + (1 - window))
    if change < 0.9
      let hold = min(hold, change - edge_time)
    end
  end
  let start = floor((edge_time + period / 2) / grid)
  let edge_time = vecmin(rise_ck2[start,n-2] * tnext[start,n-2] + (1 - rise_ck2[start,n-2]))
end
if seen < 1
  let found = 0
end
let setup_4_2_ps = setup * 1e12
let hold_4_2_ps  = hold * 1e12

* Setup and hold margins, 2:1 stage
let setup = 1
let hold  = 1
let seen  = 0
let period = 8e-10
let start = floor((launch + period) / grid)
let edge_time = vecmin(rise_ck[start,n-2] * tnext[start,n-2] + (1 - rise_ck[start,n-2]))
while edge_time < tm[n-1] - period
  let last_index = floor((edge_time - tm[0]) / grid) - 1
  let open_index = floor((edge_time - period + 20e-12 - tm[0]) / grid)
  let after_index = floor((edge_time + period - 20e-12 - tm[0]) / grid)
  foreach node s2_0 s2_1
    let arrival = vecmax(edge_{$node}[open_index,last_index] * tnext[open_index,last_index])
    if arrival > 0
      let seen = seen + 1
      let setup = min(setup, edge_time - arrival)
    end
    let window = edge_{$node}[last_index+1,after_index]
    let change = vecmin(window * tnext[last_index+1,after_index] + (1 - window))
    if change < 0.9
      let hold = min(hold, change - edge_time)
    end
  end
  let start = floor((edge_time + period / 2) / grid)
  let edge_time = vecmin(rise_ck[start,n-2] * tnext[start,n-2] + (1 - rise_ck[start,n-2]))
end
if seen < 1
  let found = 0
end
let setup_2_1_ps = setup * 1e12
let hold_2_1_ps  = hold * 1e12

* Supply currents over six ck_word periods
let first_index = floor(30e-9 / grid)
let last_index  = floor(106.8e-9 / grid)
let div_ma = -mean(i(vdiv)[first_index,last_index]) * 1e3
let mux_ma = -mean(i(vmux)[first_index,last_index]) * 1e3
let aux_ma = -mean(i(vaux)[first_index,last_index]) * 1e3

* Edges of y, 20 to 80 percent
let low_level  = v(y) gt (0.4 * half)
let high_level = v(y) gt (1.6 * half)
let low_rise   = (low_level[1,n-1] - low_level[0,n-2]) gt 0.5
let high_rise  = (high_level[1,n-1] - high_level[0,n-2]) gt 0.5
let low_fall   = (low_level[0,n-2] - low_level[1,n-1]) gt 0.5
let high_fall  = (high_level[0,n-2] - high_level[1,n-1]) gt 0.5
let start = floor(60e-9 / grid)
let t_low   = vecmin(low_rise[start,n-2] * tnext[start,n-2] + (1 - low_rise[start,n-2]))
let start = floor(t_low / grid)
let t_high  = vecmin(high_rise[start,n-2] * tnext[start,n-2] + (1 - high_rise[start,n-2]))
let y_rise_ps = (t_high - t_low) * 1e12
let start = floor(60e-9 / grid)
let t_high  = vecmin(high_fall[start,n-2] * tnext[start,n-2] + (1 - high_fall[start,n-2]))
let start = floor(t_high / grid)
let t_low   = vecmin(low_fall[start,n-2] * tnext[start,n-2] + (1 - low_fall[start,n-2]))
let y_fall_ps = (t_low - t_high) * 1e12
if y_rise_ps > 400
  let found = 0
end
if y_fall_ps > 400
  let found = 0
end

* Figures
if found < 0.5
  let errors = bits
end
echo "errors = $&errors"
echo "bits_checked = $&bits"
echo "latency_ps = $&latency_ps"
echo "setup_16_8_ps = $&setup_16_8_ps"
echo "hold_16_8_ps = $&hold_16_8_ps"
echo "setup_8_4_ps = $&setup_8_4_ps"
echo "hold_8_4_ps = $&hold_8_4_ps"
echo "setup_4_2_ps = $&setup_4_2_ps"
echo "hold_4_2_ps = $&hold_4_2_ps"
echo "setup_2_1_ps = $&setup_2_1_ps"
echo "hold_2_1_ps = $&hold_2_1_ps"
echo "div_ma = $&div_ma"
echo "mux_ma = $&mux_ma"
echo "aux_ma = $&aux_ma"
echo "y_rise_ps = $&y_rise_ps"
echo "y_fall_ps = $&y_fall_ps"
echo "measures_found = $&found"
.endc

.end
