alter rhold_$index = 1
