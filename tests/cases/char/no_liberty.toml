# A template with no [liberty] table
[template]
height = 7.56
