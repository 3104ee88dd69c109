* alpha, written by hand
