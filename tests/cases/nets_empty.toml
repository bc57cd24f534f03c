# net file without a net
