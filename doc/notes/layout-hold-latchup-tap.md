# Small nfets of the hold too far from a substrate tap

**Seen.** With MR (12/20) drawn under the hold's small nfets and the PGND tap below MR, Magic reported 30 LU.2 errors ("N-diff distance to P-tap must be < 15.0um") on the small nfets.

**Cause.** MR is 12 um high, so the small nfets stood about 16 um above the only substrate tap.

**Fix.** A second tap runs between the small nfets and MR, 2.9 um below the nfets' line. Its li is continuous, but its m1 stops 0.65 um short of MR's three m1 columns, which rise through that gap to the channel. Via1 joins the tap's m1 to PGND where the nfets' source plates cross it.
