# Force trim written before lock sent calibration back to its start

In the logic bench's force_trim_decision case, force trim is written during a duty decision of a calibration started by restart, and lock must come within 3 us of that restart. With the plan's band-search windows the searches take 1.32 us at 8 GHz, and force trim took effect 1.435 us after the restart. The sequencer treated any change of the duty loop, force trim or monitor enable as a restart from the top, so a second search followed and no lock came within 3 us (design run of the logic bench, model with the tt parameters in tests/cases).

## Cause

The restart from the top is what the plan asks for after lock, where the change must also set loss of lock. Before lock, the band just found does not depend on the trims or the monitor, so searching again only cost time.

## Fix

Before lock, a change of those enables during the injection check, its retry step or the wait for lock starts the check, the duty correction and the monitor pass again in the same band. A change during either search takes effect when the check starts. After lock, or after band fail, the change still restarts calibration from the top.
