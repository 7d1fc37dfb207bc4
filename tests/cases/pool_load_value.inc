* divider lower leg value
.param lower=1k
