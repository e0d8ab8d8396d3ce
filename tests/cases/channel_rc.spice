* ------------------------------------------------------------------------------
* channel_rc.spice   linear R-C finger of known channel loss
* ------------------------------------------------------------------------------

* quasi-static finger: gate to channel and gate to well, no loss
.subckt channel_rc d g s b w=1 l=1 nf=1
cchannel g d 5f
cwell    g b 1f
.ends channel_rc

* its switched copy: the channel's charge through 2 kOhm
.subckt channel_rc__nqs d g s b w=1 l=1 nf=1
cchannel g x 5f
rchannel x d 2k
cwell    g b 1f
.ends channel_rc__nqs
