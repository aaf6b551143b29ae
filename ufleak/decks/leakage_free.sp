alter rhold = 1e20
