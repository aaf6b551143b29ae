alter rhold_$index = 1e20
