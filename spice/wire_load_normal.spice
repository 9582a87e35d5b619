* Estimated wire load on every net, pre-layout
.param cwire=0.15f
