* divider lower leg
.include pool_load_value.inc
r2 mid 0 {lower}
