* device models of the project's cache tests
.model nmos_test nmos level=1 vto=0.4
