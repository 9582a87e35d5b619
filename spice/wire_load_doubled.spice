* Estimated wire load doubled on every net, for the margin runs
.param cwire=0.30f
