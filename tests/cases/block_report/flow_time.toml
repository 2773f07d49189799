seconds = 44
cores = 8
