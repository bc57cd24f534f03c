library (bad);
