kind = "cells"
kit  = "nokit"
