import argparse
import os
import sys
from pathlib import Path

from . import bias, cardview, claim, files, netlist, refine, rules, size, spec, tables, tcl
from .errors import InputError, Stopped

BLOCKS = {"ota1": {"sizes": "design/ota1/sizes.toml", "netlist": "cells/ota1.spice", "values": "benches/ota1_values.spice",
                   "tcl": "build/layout/ota1_sizes.tcl",
                   "op": "doc/ota1_op.rst", "bias": "build/bias/ota1", "rules": "build/rules/ota1"}}


STOPPED = 130  # the shell's status for a command stopped by Ctrl-C


class Parser(argparse.ArgumentParser):
    """Refuses a bad command line in one line, as every other input is refused."""

    def error(self, message):
        self.exit(2, f"spuds: (command line): {self.prog}: {message}\n")


def _workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, not {text!r}") from None
    if not 1 <= count <= (os.cpu_count() or 1):
        raise argparse.ArgumentTypeError(f"must be between 1 and {os.cpu_count()}, not {count}")
    return count


def _path(text):
    # An empty path would fall back to the block's own file, which a trial must never overwrite.
    if not text.strip():
        raise argparse.ArgumentTypeError(f"must name a file or folder, not {text!r}")
    return text


def _whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, not {text!r}") from None


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a number, not {text!r}") from None


def main(argv=None):
    parser = Parser(prog="spuds", description="Sizing of switched-capacitor integrator OTAs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("spec", help="integrator specifications from the modulator coefficients")
    command.add_argument("--modulator", type=_path, default=spec.MODULATOR, help=f"modulator file (default: {spec.MODULATOR})")
    command.add_argument("--out", type=_path, default=spec.INTEGRATORS, help=f"output file (default: {spec.INTEGRATORS})")

    for name, words in (("netlist", "write the schematic from the sizes, and the bench values"),
                        ("tcl", "write the sizes for the Magic layout generator")):
        command = commands.add_parser(name, help=words)
        command.add_argument("block", choices=sorted(BLOCKS))
        command.add_argument("--sizes", type=_path, help="sizes file (default: the block's)")
        command.add_argument("--out", type=_path, help="output file (default: the block's)")
        if name == "netlist":
            command.add_argument("--integrators", type=_path, default=spec.INTEGRATORS, help=f"integrator file (default: {spec.INTEGRATORS})")
            command.add_argument("--values", type=_path, help="bench values (default: the block's, but none when --out or --sizes is given)")

    command = commands.add_parser("bias", help="operating point in the kit and model-card resistor views")
    command.add_argument("block", choices=sorted(BLOCKS))
    command.add_argument("--netlist", type=_path, help="schematic (default: the block's)")
    command.add_argument("--out", type=_path, help="operating-point note (default: the block's)")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")

    command = commands.add_parser("rules", help="the integrator rules against a transient of settle.sp at tt")
    command.add_argument("block", choices=sorted(BLOCKS))
    command.add_argument("--netlist", type=_path, help="schematic (default: the block's)")
    command.add_argument("--integrators", type=_path, default=spec.INTEGRATORS, help=f"integrator file (default: {spec.INTEGRATORS})")
    command.add_argument("--workers", type=_workers, default=min(3, os.cpu_count() or 1), help="parallel ngspice runs")

    command = commands.add_parser("card-view", help="rerun the saved decks of a kit-view signoff sim in the model-card resistor view")
    command.add_argument("runs", type=_path, help="the --out folder of signoff sim")
    command.add_argument("--out", type=_path, required=True, help="folder for the card-view runs and values.csv")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")

    command = commands.add_parser("tables", help="sweep the gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt")
    command.add_argument("--short", action="store_true",
                         help=f"the short sweep of the tests: lengths {', '.join(f'{value:g}' for value in tables.SHORT['lengths'])} um, tt, 27 C")
    command.add_argument("--device", action="append", help="device, repeated for more (default: all three)")
    command.add_argument("--corner", action="append", help="process corner, repeated for more (default: tt ss ff sf fs)")
    command.add_argument("--temperature", action="append", type=_number, help="temperature in C, repeated for more (default: -40 27 125)")
    command.add_argument("--length", action="append", type=_number, help="length in um, repeated for more (default: 0.15 to 4)")
    command.add_argument("--sizes", type=_path, default=str(tables.SIZES), help="sizes file whose [finger] table gives the widths")
    command.add_argument("--out", type=_path, help="table folder (default: build/gmid, build/gmid/short with --short)")
    command.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default: sky130A)")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")

    command = commands.add_parser("tables-check", help="the tables against single-point decks and against pygmid's lookup")
    command.add_argument("--tables", type=_path, default=str(tables.FOLDER / "short"), help="table folder (default: build/gmid/short)")
    command.add_argument("--corner", default="tt", help="process corner (default: tt)")
    command.add_argument("--temperature", type=_number, default=27.0, help="temperature in C (default: 27)")
    command.add_argument("--out", type=_path, default=str(tables.FOLDER / "check"), help="folder for the decks and .mat files")
    command.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default: sky130A)")

    command = commands.add_parser("size", help="size the block from the integrator specification and the gm/ID tables")
    command.add_argument("block", choices=sorted(BLOCKS))
    command.add_argument("--integrators", type=_path, default=str(size.INTEGRATORS), help="integrator file (default: design/integrators.toml)")
    command.add_argument("--tables", type=_path, default=str(tables.FOLDER), help="table folder (default: build/gmid)")
    command.add_argument("--base", type=_path, default=str(size.BASE), help="sizes file that gives the fixed devices (default: the block's)")
    command.add_argument("--out", type=_path, default=str(size.OUT), help="output file (default: build/size/ota1.toml)")
    command.add_argument("--runs", type=_path, default=str(size.RUNS), help="folder for the passive decks")
    command.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default: sky130A)")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")

    command = commands.add_parser("size-check", help="run the sized schematic through ac.sp and settle.sp against the prediction")
    command.add_argument("block", choices=sorted(BLOCKS))
    command.add_argument("--sizes", type=_path, default=str(size.OUT), help="sizes file (default: build/size/ota1.toml)")
    command.add_argument("--integrators", type=_path, default=str(size.INTEGRATORS), help="integrator file (default: design/integrators.toml)")
    command.add_argument("--tables", type=_path, default=str(tables.FOLDER), help="table folder (default: build/gmid)")
    command.add_argument("--out", type=_path, default=str(size.OUT.parent / "check"), help="run folder (default: build/size/check)")
    command.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default: sky130A)")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")

    command = commands.add_parser("refine", help="search the sizes with ngspice in the loop, from the sizes of spuds size")
    command.add_argument("block", choices=sorted(BLOCKS))
    command.add_argument("--trials", type=_whole, required=True, help="count of trials, the enqueued start among them")
    command.add_argument("--seed", type=_whole, default=1, help="sampler seed (default: 1)")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")
    command.add_argument("--sampler", choices=refine.SAMPLERS, default="tpe", help="Optuna sampler (default: tpe)")
    command.add_argument("--start", type=_path, default=str(refine.START), help="sizes of the first trial (default: build/size/ota1.toml)")
    command.add_argument("--corner", action="append",
                         help=f"corner, repeated for more, run in the stages' own order (default: {' '.join(refine.CORNERS)})")
    command.add_argument("--out", type=_path, default=str(refine.FOLDER), help="study folder (default: build/refine/ota1)")
    command.add_argument("--span", type=_number, default=refine.SPAN,
                         help=f"each size from 1/span to span times the start's, 0 for the whole bounds (default: {refine.SPAN:g})")
    command.add_argument("--margins", type=_path, help="nominal margins of each row, as spuds claim writes them when no candidate holds")
    command.add_argument("--tables", type=_path, default=str(tables.FOLDER),
                         help="full gm/ID tables for the headroom check of each trial (default: build/gmid)")
    command.add_argument("--integrators", type=_path, default=str(size.INTEGRATORS),
                         help="integrator file (default: design/integrators.toml)")
    command.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default: sky130A)")

    command = commands.add_parser("claim", help="lay out, extract and sample the candidates of spuds refine, and claim one")
    command.add_argument("block", choices=sorted(BLOCKS))
    command.add_argument("--candidates", type=_path, default=str(claim.CANDIDATES),
                         help="candidates of the search stage (default: build/refine/ota1/candidates.toml)")
    command.add_argument("--samples", type=_whole, default=claim.LEAST_SAMPLES,
                         help=f"mismatch samples at each sampled corner and dcm, at least {claim.LEAST_SAMPLES} (default: {claim.LEAST_SAMPLES})")
    command.add_argument("--confirm", type=_whole, default=claim.CONFIRM,
                         help=f"samples of the claimed design at its worst point (default: {claim.CONFIRM})")
    command.add_argument("--rounds", type=_whole, default=claim.ROUNDS,
                         help=f"rounds of search and claim while no candidate holds (default: {claim.ROUNDS})")
    command.add_argument("--trials", type=_whole, default=40, help="trials of each new search (default: 40)")
    command.add_argument("--seed", type=_whole, default=1, help="sampler seed of each new search (default: 1)")
    command.add_argument("--workers", type=_workers, default=os.cpu_count(), help="parallel ngspice runs (default: one per core)")
    command.add_argument("--tables", type=_path, default=str(tables.FOLDER), help="table folder (default: build/gmid)")
    command.add_argument("--out", type=_path, default=str(claim.FOLDER), help="run folder (default: build/claim/ota1)")
    command.add_argument("--claimed", type=_path, default=str(claim.CLAIMED), help="claimed design (default: design/ota1/claimed.toml)")
    command.add_argument("--integrators", type=_path, default=str(size.INTEGRATORS),
                         help="integrator file of the benches and of each new search (default: design/integrators.toml)")

    args = parser.parse_args(argv)
    paths = BLOCKS.get(getattr(args, "block", None), {})
    try:
        if args.command == "spec":
            summary, integrators = spec.write(args.modulator, args.out, "spuds spec")
            textbook = summary["textbook_sqnr_db"]
            print(f"loop: quantizer gain {summary['quantizer_gain']:.4g}, SQNR {summary['sqnr_db']:.1f} dB"
                  + (f" (textbook {textbook:.1f} dB)" if textbook is not None else "")
                  + f", kT/C {summary['ktc_noise_uvrms']:.1f} uVrms")
            for values in integrators:
                print(f"integrator {values['index']}: range {values['range_v']:.3f} V, step {values['step_v']:.3f} V, "
                      f"gain {values['gain_min_db']:.1f} dB, fu_min {values['fu_min_mhz']:.2f} MHz (4 fs {values['fu_4fs_mhz']:g}), "
                      f"current {values['current_slewing_ua']:.2f} to {values['current_linear_ua']:.2f} uA "
                      f"(CL Ain c {values['current_continuous_ua']:.3f} uA)")
        elif args.command == "netlist":
            # The bench values follow the block's default files only, so a trial netlist leaves them alone.
            values = args.values or (None if args.out or args.sizes else paths["values"])
            sizes, command = args.sizes or paths["sizes"], f"spuds netlist {args.block}"
            out = args.out or paths["netlist"]
            files.check_apart([(out, "--out", "file"), *([(values, "--values", "file")] if values else [])],
                              [(sizes, "--sizes"), *([(args.integrators, "--integrators")] if values else [])])
            outputs = [(out, netlist.render(sizes, command), "--out")]
            if values:
                outputs.append((values, netlist.render_values(args.integrators, sizes, command), "--values"))
            files.write_all(outputs, inputs=[sizes, *([args.integrators] if values else [])])
        elif args.command == "tcl":
            tcl.write(args.sizes or paths["sizes"], args.out or paths["tcl"], f"spuds tcl {args.block}")
        elif args.command == "bias":
            points = bias.write(args.netlist or paths["netlist"], args.out or paths["op"], paths["bias"], args.workers,
                                f"spuds bias {args.block}")
            for point in points:
                print(f"{point.condition.name:15} {point.condition.supply:4g} V {point.view:4}  ref {point.reference * 1e6:6.3f} uA"
                      f"  tail {point.tail * 1e6:6.3f} uA  supply {point.supply * 1e6:6.3f} uA  vicm {point.vicm:.3f} V")
        elif args.command == "rules":
            rows = rules.compare(args.netlist or paths["netlist"], args.integrators, paths["rules"], args.workers)
            print("\n".join(rules.report(rows)))
            if rules.failures(rows):
                return 1
        elif args.command == "card-view":
            files.check_folder(args.out, "--out")
            files.check(Path(args.out) / "values.csv", "--out")
            rows = cardview.compare(args.runs, args.out, args.workers)
            cardview.write(rows, Path(args.out) / "values.csv")
            for bench, run, figure, kit, card in rows:
                print(f"{bench:7} {run:28} {figure:22} kit {kit:11.5g}  card {card:11.5g}")
        elif args.command == "tables":
            short = tables.SHORT if args.short else {}
            paths = tables.build(devices=tuple(args.device or tables.DEVICES),
                                 lengths=tuple(args.length) if args.length else short.get("lengths"),
                                 corners=tuple(args.corner or short.get("corners", tables.CORNERS)),
                                 temperatures=tuple(args.temperature or short.get("temperatures", tables.TEMPERATURES)),
                                 out=args.out or (tables.FOLDER / "short" if args.short else tables.FOLDER),
                                 workers=args.workers, sizes_path=args.sizes, kit=args.kit)
            for path in paths:
                print(f"wrote {path}")
        elif args.command == "tables-check":
            lines, misses = tables.check_report(args.tables, args.corner, args.temperature, args.out, args.kit)
            print("\n".join(lines))
            if misses:
                return 1
        elif args.command == "size":
            result = size.size(args.integrators, args.tables, args.base, args.out, runs=args.runs, workers=args.workers,
                               kit=args.kit)
            print("\n".join(size.prediction_lines(result.figures)))
            print("\n".join(size.headroom_lines(result.headroom)))
            for note in result.notes:
                print(note)
            print(f"read {result.tables}; {result.lookups} table lookups in {result.seconds:.1f} s")
            print(f"wrote {args.out}")
        elif args.command == "refine":
            result = refine.refine(args.trials, args.seed, args.workers, args.sampler, args.start, args.out,
                                   tuple(args.corner or refine.CORNERS), integrators=args.integrators, kit=args.kit,
                                   span=args.span, margins=args.margins, table_folder=args.tables)
            feasible = [outcome for outcome in result.outcomes if outcome.feasible]
            print(f"{len(result.outcomes)} trials, {len(feasible)} feasible, "
                  f"{sum(bool(outcome.failure) for outcome in result.outcomes)} failed; {result.runs} ngspice runs, "
                  f"{result.seconds:.0f} s of ngspice CPU time in this run")
            print(f"refused before any run: {refine.refusals(result.outcomes, 'window', 'saturation')} trials for headroom "
                  f"({refine.refusals(result.outcomes, 'window')} with no vcm window, "
                  f"{refine.refusals(result.outcomes, 'saturation')} short of the saturation margin), "
                  f"{refine.refusals(result.outcomes, 'bounds')} for a branch outside its bounds")
            for outcome in refine.candidates(result.outcomes):
                print(f"trial {outcome.number:4d}  worst-corner supply {outcome.current:.3f} uA  halved pair "
                      + ", ".join(f"{value:.2f}" for value in outcome.halved.values()) + f" MHz  {outcome.folder}")
            print(f"wrote {result.candidates}")
        elif args.command == "claim":
            result = claim.claim(args.candidates, args.out, args.claimed, args.samples, args.workers, args.confirm,
                                 args.rounds, args.trials, args.seed, args.tables, integrators=args.integrators)
            print(Path(result.record).read_text())
            if result.chosen is None:
                print(f"spuds: claim ota1: no candidate holds after {len(result.rounds)} rounds, see {result.record}",
                      file=sys.stderr)
                return 1
            confirmed = result.confirmation
            print(f"claimed trial {result.chosen.trial} at {result.chosen.current:.3f} uA; {confirmed.samples} samples at "
                  f"{confirmed.corner}: {len(confirmed.misses)} miss a row")
            print(f"wrote {result.claimed}")
            if confirmed.misses:
                return 1
        elif args.command == "size-check":
            figures, matches = size.second_simulation(args.sizes, args.out, args.integrators, args.tables,
                                                      workers=args.workers, kit=args.kit)
            print("\n".join(size.comparison_lines(matches)))
            if not all(match.held for match in matches):
                return 1
    except size.SizeError as error:
        print(f"spuds: size {getattr(args, 'block', '')}: {error}", file=sys.stderr)
        return 1
    except (InputError, bias.RunError) as error:
        print(f"spuds: {error}", file=sys.stderr)
        return 1
    except claim.ClaimError as error:
        print(f"spuds: claim {getattr(args, 'block', '')}: {error}", file=sys.stderr)
        return 1
    except Stopped as error:
        print(f"spuds: {error}", file=sys.stderr)
        return STOPPED
    except KeyboardInterrupt:
        print(f"spuds: {args.command}: stopped by Ctrl-C; the same command starts again", file=sys.stderr)
        return STOPPED
    return 0


if __name__ == "__main__":
    sys.exit(main())
