* ==============================================================================
* plain_dff.spice: plain 1 mA master-slave CML D flip-flop
* ==============================================================================
* Written by tests/cases/seu/plain_dff.py from tests/cases/seu/seu_latch.spice.
.subckt plain_dff D D_N CLK CLK_N Q Q_N VB VCC VEE
XMQFD VCC D md1 sub! npn13G2 Nx=1
XMRFD md1 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMQFDN VCC D_N md1n sub! npn13G2 Nx=1
XMRFDN md1n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMQFQ VCC mq mq1 sub! npn13G2 Nx=1
XMRFQ mq1 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMQFQN VCC mq_n mq1n sub! npn13G2 Nx=1
XMRFQN mq1n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMQFC VCC CLK_N mc1 sub! npn13G2 Nx=1
XMRFC mc1 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMQFCN VCC CLK mc1n sub! npn13G2 Nx=1
XMRFCN mc1n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMQDC VCC VCC mnc sub! npn13G2 Nx=1
XMQFC2 mnc mc1 mc2 sub! npn13G2 Nx=1
XMRFC2 mc2 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMQFCN2 mnc mc1n mc2n sub! npn13G2 Nx=1
XMRFCN2 mc2n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XMRL1 VCC mq_n sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XMRL2 VCC mq sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XMQD1 mq_n md1 med sub! npn13G2 Nx=1
XMQD2 mq md1n med sub! npn13G2 Nx=1
XMQH1 mq_n mq1 meh sub! npn13G2 Nx=1
XMQH2 mq mq1n meh sub! npn13G2 Nx=1
XMQC1 med mc2 mnt sub! npn13G2 Nx=1
XMQC2 meh mc2n mnt sub! npn13G2 Nx=1
XMQT mnt VB mnte sub! npn13G2 Nx=2
XMRET mnte VEE sub! rppd w=2e-6 l=0.5e-6 m=1 b=0
XMTAP VEE sub! ptap1 R=6.947 w=1.0222e-6 l=45.9978e-6
XSQFD VCC mq sd1 sub! npn13G2 Nx=1
XSRFD sd1 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSQFDN VCC mq_n sd1n sub! npn13G2 Nx=1
XSRFDN sd1n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSQFQ VCC Q sq1 sub! npn13G2 Nx=1
XSRFQ sq1 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSQFQN VCC Q_N sq1n sub! npn13G2 Nx=1
XSRFQN sq1n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSQFC VCC CLK sc1 sub! npn13G2 Nx=1
XSRFC sc1 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSQFCN VCC CLK_N sc1n sub! npn13G2 Nx=1
XSRFCN sc1n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSQDC VCC VCC snc sub! npn13G2 Nx=1
XSQFC2 snc sc1 sc2 sub! npn13G2 Nx=1
XSRFC2 sc2 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSQFCN2 snc sc1n sc2n sub! npn13G2 Nx=1
XSRFCN2 sc2n VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XSRL1 VCC Q_N sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XSRL2 VCC Q sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
XSQD1 Q_N sd1 sed sub! npn13G2 Nx=1
XSQD2 Q sd1n sed sub! npn13G2 Nx=1
XSQH1 Q_N sq1 seh sub! npn13G2 Nx=1
XSQH2 Q sq1n seh sub! npn13G2 Nx=1
XSQC1 sed sc2 snt sub! npn13G2 Nx=1
XSQC2 seh sc2n snt sub! npn13G2 Nx=1
XSQT snt VB snte sub! npn13G2 Nx=2
XSRET snte VEE sub! rppd w=2e-6 l=0.5e-6 m=1 b=0
XSTAP VEE sub! ptap1 R=6.947 w=1.0222e-6 l=45.9978e-6
.ends
