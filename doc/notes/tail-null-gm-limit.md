# Tail matching cannot bring the null under 1.5%

The trim budget asks for a random tail and Gm imbalance of 1.5% or less on the DAC's scale, measured as the spread of the Gm-balance null of `core_gm_offset.py`. The first cut gave 2.54% over 30 seeds, and the tail references were taken to set most of it.

Keeping the kit's mismatch in one group of core devices at a time showed otherwise (runs in `build/work/trim/exp`, seeds 1 to 30 for the first cut and 1 to 100 after the change). The Gm pair alone, eight Nx=1 instances a side, gives 1.41% (100 seeds), the single tail reference 1.2% and the sinks with the pmos side references about 0.8%. Rebuilding the references from four instances and the sinks from twelve brought the tails' share to about 0.9% and the null to 1.72% over 100 seeds (1.67% over 30), which is still over 1.5%, because ideal tails would leave the Gm's 1.41%.

The remaining step belongs to the Gm pair, not to the tails: 16 instances a side would bring its share to about 1.0% and the null to about 1.3%. More emitter degeneration in the tails was not possible, because the sinks already run at about 0.2 V of VCE at ss_cold.
