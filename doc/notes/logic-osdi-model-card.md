# OpenVAF model card loses its first parameter

## What failed

The first logic bench deck gave the envelope model its values on one card, `.model envelope gustiq_model(leak_x=... leak_y=...)`. Every case converged on I = 0 whatever its optimum, while Q was placed as set. showmod printed leak_x = 0.

## Cause

ngspice drops a parameter of an OSDI model that is written against the opening parenthesis. With a space after the parenthesis, or with no parenthesis at all, every value is taken.

## Fix

The bench writes the card without parentheses, one parameter a continuation line, and a test checks that the card holds none.
