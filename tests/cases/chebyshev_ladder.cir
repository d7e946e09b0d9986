third-order 0.5 dB Chebyshev ladder, doubly terminated, differential drive

* ==============================================================================
* chebyshev_ladder.cir  Passive ladder with known edge, passband and noise
* ==============================================================================

* g = 1.5963, 1.0967, 1.5963 on 10 kOhm with a 100 kHz ripple edge; each leg
* holds half of every series element
.param resistance = 10k
.param first      = 25.405904m
.param middle     = 174.54523p
.param last       = 25.405904m

* 1 V a side, 2 V differential, so that the DC gain is +1
Vinp inp_src 0 dc 0 ac  1
Vinn inn_src 0 dc 0 ac -1

Rsp  inp_src ap   {resistance/2}
Rsn  inn_src an   {resistance/2}
L1p  ap      bp   {first/2}
L1n  an      bn   {first/2}
C2   bp      bn   {middle}
L3p  bp      outp {last/2}
L3n  bn      outn {last/2}
Rl   outp    outn {resistance}

