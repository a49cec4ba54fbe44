# A limits file whose corner lacks its supply, which must be refused.
kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
temp    = 25
