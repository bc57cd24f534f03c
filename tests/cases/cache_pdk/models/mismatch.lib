* mismatch parameters of the project's cache tests
.param mismatch = 0
