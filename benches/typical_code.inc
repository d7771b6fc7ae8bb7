.param code_slow=12
.param code_fast=12
