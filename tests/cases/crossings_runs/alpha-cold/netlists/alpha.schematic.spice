* alpha
