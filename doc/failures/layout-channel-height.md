# Core too tall with the followers at the clock midpoint

## What failed

The first assembly placed each follower so that its emitter sat halfway between its master's and its slave's clock tracks, with the channel's tracks above and below the followers. The core came out 106 um by 158 um, over the 120 um budget.

## Cause

A follower's emitters sit near its bottom, below the coupling caps, so putting them at the clock midpoint left most of the follower above the channel's middle. The tracks could not share the follower's height, because a Metal5 track would cross the caps' bottom plates.

## Fix

The follower sits at the bottom of the channel, and each emitter rises on Metal2 under its clock line to a tap at the exact midpoint. The tracks pass through the follower's height on Metal5 below the caps and on Metal3 under them. The core is 106.3 um by 114.2 um.
