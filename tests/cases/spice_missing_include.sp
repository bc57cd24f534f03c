deck including a file that does not exist
.include spice_missing_models.lib
r1 a 0 1k
.tran 1p 1n
.end
