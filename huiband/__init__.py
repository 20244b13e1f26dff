"""huiband measurement, trim and bench drivers."""
