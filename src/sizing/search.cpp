#include "sizing/search.hpp"

#include <algorithm>
#include <limits>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

namespace fitswing {

namespace {

constexpr double missing_excess = 1.0;  // a missing value is one whole scale past the bound

// Normalised excess past the bound (0 within it) and normalised margin inside it (negative past it).
struct Standing {
    double excess = 0.0;
    double margin = 0.0;
};

Standing standing(const Bound& bound, const Figures& figures) {
    auto value = bound.value(figures);
    if (!value)
        return {missing_excess, -missing_excess};
    double margin = std::numeric_limits<double>::infinity();
    if (bound.min)
        margin = std::min(margin, (*value - *bound.min) / bound.scale);
    if (bound.max)
        margin = std::min(margin, (*bound.max - *value) / bound.scale);
    return {std::max(0.0, -margin), margin};
}

using Outcomes = std::vector<std::optional<Outcome>>;

class Search {
public:
    Search(const Problem& problem, const SearchSettings& settings, const RunBatch& run, const Legal& legal)
        : problem_(problem), settings_(settings), run_(run), legal_(legal) {
        for (std::size_t c = 0; c < problem.condition_count; ++c)
            all_.insert(c);
    }

    SearchResult go();

private:
    std::vector<const Outcome*> view(const GridPoint& point) const {
        std::vector<const Outcome*> outcomes(problem_.condition_count, nullptr);
        const Outcomes& held = cache_.at(point);
        for (std::size_t c = 0; c < held.size(); ++c)
            if (held[c])
                outcomes[c] = &*held[c];
        return outcomes;
    }

    Score score(const GridPoint& point, const std::set<std::size_t>& conditions) const {
        return score_outcomes(problem_, view(point), conditions);
    }

    // Runs what is missing of each point at the conditions, in one batch. A point never run before takes one
    // evaluation, and a point that finds the count spent is dropped. Returns the points that can be scored.
    std::vector<GridPoint> run_missing(const std::vector<GridPoint>& points, const std::set<std::size_t>& conditions) {
        std::vector<GridPoint> ready;
        std::vector<std::pair<GridPoint, std::size_t>> pairs;
        for (const auto& point : points) {
            if (cache_.count(point) == 0) {
                if (evaluations_ >= settings_.evaluations) {
                    dropped_ = true;
                    continue;
                }
                cache_[point] = Outcomes(problem_.condition_count);
                ++evaluations_;
            }
            ready.push_back(point);
            for (auto c : conditions)
                if (!cache_[point][c])
                    pairs.emplace_back(point, c);
        }
        if (pairs.empty())
            return ready;
        auto outcomes = run_(pairs);
        if (outcomes.size() != pairs.size())
            throw std::runtime_error(
                fmt::format("the runner returned {} outcomes for {} runs", outcomes.size(), pairs.size()));
        for (std::size_t i = 0; i < pairs.size(); ++i)
            cache_[pairs[i].first][pairs[i].second] = outcomes[i];
        return ready;
    }

    // For every bound, the run condition where the point stands worst: largest excess, or least margin when
    // it meets the bound everywhere. The earlier condition wins a tie.
    std::set<std::size_t> worst_conditions(const GridPoint& point) const {
        std::set<std::size_t> worst;
        const Outcomes& held = cache_.at(point);
        for (std::size_t c = 0; c < held.size(); ++c)
            if (held[c] && held[c]->voided)
                worst.insert(c);
        for (const auto& bound : problem_.bounds) {
            std::optional<std::size_t> chosen;
            Standing least;
            for (auto c : bound.conditions) {
                if (!held[c] || held[c]->voided)
                    continue;
                Standing here = standing(bound, held[c]->figures);
                if (!chosen || here.margin < least.margin) {
                    chosen = c;
                    least = here;
                }
            }
            if (chosen)
                worst.insert(*chosen);
        }
        return worst;
    }

    int step(std::size_t knob, int halvings) const {
        return std::max(1, settings_.first_steps[knob] >> std::min(halvings, 30));
    }

    std::vector<GridPoint> neighbours(const GridPoint& centre, int halvings) const {
        std::vector<GridPoint> found;
        for (std::size_t k = 0; k < centre.size(); ++k) {
            for (int sign : {-1, 1}) {
                GridPoint next = centre;
                next[k] = std::clamp(centre[k] + sign * step(k, halvings), 0, settings_.positions[k] - 1);
                if (next[k] == centre[k] || std::find(found.begin(), found.end(), next) != found.end())
                    continue;
                if (legal_(next))
                    found.push_back(next);
            }
        }
        return found;
    }

    // Logged on the conditions that the point has run, which after a move can be fewer than the watched ones.
    void visit(const GridPoint& point, int halvings, bool moved) {
        std::set<std::size_t> conditions;
        const Outcomes& held = cache_.at(point);
        for (std::size_t c = 0; c < held.size(); ++c)
            if (held[c])
                conditions.insert(c);
        Score logged = conditions.count(problem_.objective_condition) ? score(point, conditions) : Score{};
        visits_.push_back(Visit{point, halvings, conditions.size(), logged, moved});
    }

    const Problem& problem_;
    const SearchSettings& settings_;
    const RunBatch& run_;
    const Legal& legal_;
    std::set<std::size_t> all_;
    std::map<GridPoint, Outcomes> cache_;
    int evaluations_ = 0;
    bool dropped_ = false;
    std::vector<Visit> visits_;
};

SearchResult Search::go() {
    // START
    if (!legal_(settings_.start))
        throw std::invalid_argument("the start point cannot be built");
    run_missing({settings_.start}, all_);
    for (const auto* outcome : view(settings_.start))
        if (outcome && outcome->voided)
            throw std::runtime_error("a run of the start point is void: " + outcome->reason);
    GridPoint incumbent = settings_.start;
    Score incumbent_score = score(incumbent, all_);
    std::set<std::size_t> watched = worst_conditions(incumbent);
    watched.insert(problem_.objective_condition);
    visit(incumbent, 0, true);

    // STEPS
    SearchResult result;
    int halvings = 0;
    while (true) {
        dropped_ = false;
        std::vector<GridPoint> candidates = run_missing(neighbours(incumbent, halvings), watched);
        std::set<GridPoint> rejected;
        bool moved = false;
        while (true) {
            std::optional<GridPoint> best;
            Score best_score;
            for (const auto& point : candidates) {
                if (rejected.count(point))
                    continue;
                Score here = score(point, watched);
                if (!best || better(here, best_score)) {
                    best = point;
                    best_score = here;
                }
            }
            if (!best || !better(best_score, incumbent_score))
                break;

            run_missing({*best}, all_);
            Score full = score(*best, all_);
            for (auto c : worst_conditions(*best))
                watched.insert(c);
            if (better(full, incumbent_score)) {
                incumbent = *best;
                incumbent_score = full;
                moved = true;
                visit(incumbent, halvings, true);
                break;
            }
            visit(*best, halvings, false);
            rejected.insert(*best);
            candidates = run_missing(candidates, watched);
        }
        for (const auto& point : candidates)
            if (point != incumbent && rejected.count(point) == 0)
                visit(point, halvings, false);

        if (moved) {
            ++result.moves;
            continue;
        }
        if (dropped_)
            break;
        bool finest = true;
        for (std::size_t k = 0; k < incumbent.size(); ++k)
            finest = finest && step(k, halvings) == 1;
        if (finest) {
            result.converged = true;
            break;
        }
        ++halvings;
    }

    // RESULT
    result.best = incumbent;
    result.score = incumbent_score;
    result.evaluations = evaluations_;
    result.visits = visits_;
    const Outcomes& held = cache_.at(incumbent);
    for (const auto& outcome : held)
        result.outcomes.push_back(*outcome);
    for (const auto& bound : problem_.bounds) {
        std::optional<Miss> worst;
        double excess = 0.0;
        for (auto c : bound.conditions) {
            Standing here = standing(bound, held[c]->figures);
            if (here.excess > excess) {
                excess = here.excess;
                worst = Miss{bound.name, c, bound.value(held[c]->figures)};
            }
        }
        if (worst)
            result.misses.push_back(*worst);
    }
    return result;
}

}  // namespace

bool better(const Score& first, const Score& second) {
    if (first.voided || second.voided)
        return !first.voided && second.voided;
    if (first.violation != second.violation)
        return first.violation < second.violation;
    return first.objective < second.objective;
}

Score score_outcomes(const Problem& problem, const std::vector<const Outcome*>& outcomes,
                     const std::set<std::size_t>& conditions) {
    Score result;
    for (auto c : conditions) {
        if (c >= outcomes.size() || !outcomes[c])
            throw std::logic_error(fmt::format("condition {} has not been run", c));
        if (outcomes[c]->voided) {
            result.voided = true;
            return result;
        }
    }
    for (const auto& bound : problem.bounds) {
        double worst = 0.0;
        for (auto c : bound.conditions)
            if (conditions.count(c))
                worst = std::max(worst, standing(bound, outcomes[c]->figures).excess);
        result.violation += worst;
    }
    result.objective = std::numeric_limits<double>::infinity();
    if (conditions.count(problem.objective_condition))
        if (auto value = problem.objective(outcomes[problem.objective_condition]->figures))
            result.objective = *value;
    return result;
}

SearchResult pattern_search(const Problem& problem, const SearchSettings& settings, const RunBatch& run,
                            const Legal& legal) {
    if (problem.condition_count == 0 || problem.objective_condition >= problem.condition_count)
        throw std::invalid_argument("the problem has no conditions or its objective's condition is not one of them");
    for (const auto& bound : problem.bounds) {
        if (!(bound.scale > 0.0))
            throw std::invalid_argument("bound " + bound.name + " has no positive scale");
        if (!bound.min && !bound.max)
            throw std::invalid_argument("bound " + bound.name + " has neither a minimum nor a maximum");
        for (auto c : bound.conditions)
            if (c >= problem.condition_count)
                throw std::invalid_argument("bound " + bound.name + " names an unknown condition");
    }
    if (settings.positions.empty() || settings.positions.size() != settings.start.size())
        throw std::invalid_argument("the start point and the grid have different numbers of knobs");
    for (std::size_t k = 0; k < settings.positions.size(); ++k)
        if (settings.positions[k] < 1 || settings.start[k] < 0 || settings.start[k] >= settings.positions[k])
            throw std::invalid_argument(fmt::format("knob {}: the start is off its grid", k + 1));
    if (settings.first_steps.size() != settings.positions.size())
        throw std::invalid_argument("every knob needs a first step");
    for (std::size_t k = 0; k < settings.first_steps.size(); ++k)
        if (settings.first_steps[k] < 1)
            throw std::invalid_argument(fmt::format("knob {}: the first step must be at least one grid position", k + 1));
    if (settings.evaluations < 1)
        throw std::invalid_argument("the count of evaluations must be at least 1");
    return Search(problem, settings, run, legal).go();
}

}  // namespace fitswing
