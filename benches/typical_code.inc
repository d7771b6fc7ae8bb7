.param code_slow=19
.param code_fast=15
