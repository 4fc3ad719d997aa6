* strikes bench: 100 fC strikes on chosen nodes of cml_latch_2 in hold
* ==============================================================================
* strikes.sp: one strike at a time on a held latch, read as the seu bench does
* ==============================================================================
* Each charge parameter is in fC and idle at 0. The state is read at 463 ps,
* 200 ps after a 100 fC pulse falls under 10% of a 0.31 mA third.

.option klu
.param qqb=0 qca2=0 qfab=0 qea=0 qq=0

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* data against the stored 1, clock low
vdata       vcc      data0    0.4
vdata_n     vcc      data0_n  0
xdata       data0    data0_n  d        d_n      vb       vcc      0        cml_buf_2
vclock      vcc      clock0   0.4
vclock_n    vcc      clock0_n 0
xclock      clock0   clock0_n clk      clk_n    vb       vcc      0        cml_buf_2

* latch and load
xdut        d        d_n      clk      clk_n    q        q_n      vb       vcc      0    cml_latch_2
xload       q        q_n      load     load_n   vb       vcc      0        cml_buf_2

* strikes, I0 = Q / 45 ps
iqb         xdut.qb  0        exp(0 {qqb*1e-15/45e-12} 50p 5p 50p 50p)
iq          q        0        exp(0 {qq*1e-15/45e-12} 50p 5p 50p 50p)
iea         xdut.ea  0        exp(0 {qea*1e-15/45e-12} 50p 5p 50p 50p)
ica2        0        xdut.ca2 exp(0 {qca2*1e-15/45e-12} 50p 5p 50p 50p)
ifab        0        xdut.fab exp(0 {qfab*1e-15/45e-12} 50p 5p 50p 50p)

.ic v(xdut.qa)={vdd} v(xdut.qa_n)={vdd-0.4} v(xdut.qb)={vdd} v(xdut.qb_n)={vdd-0.4}
+   v(xdut.qc)={vdd} v(xdut.qc_n)={vdd-0.4}

.control
tran 1p 1.2n 0 1p
let da = v(xdut.qa) - v(xdut.qa_n)
let db = v(xdut.qb) - v(xdut.qb_n)
let dc = v(xdut.qc) - v(xdut.qc_n)
let least = (da lt db) * da + (da ge db) * db
let least = (least lt dc) * least + (least ge dc) * dc
let most = (da gt db) * da + (da le db) * db
let most = (most gt dc) * most + (most le dc) * dc
let middle = da + db + dc - least - most
meas tran read_least find least at=463p
meas tran middle_least min middle
meas tran end_least find least at=1.15n
let read_mv = read_least * 1000
let middle_mv = middle_least * 1000
echo "strike_read_mv = $&read_mv"
echo "strike_good_least_mv = $&middle_mv"
.endc

.end
