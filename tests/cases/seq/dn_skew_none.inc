* no difference
.param other=49p
