Result vectors shared storage in the bench loop
===============================================

The fine_step table first came out with coarse codes in the fine-unit rows and
equal values in unrelated columns. Several result vectors had been made with
``let name = vector(n)``, and ngspice gave them shared storage, so an indexed
write to one showed up in the others.

Each result vector is now made from an expression (``0 * vector(n)``), which
gives it storage of its own.
