# no section
