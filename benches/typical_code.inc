.param code_slow=12
